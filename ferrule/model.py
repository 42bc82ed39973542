"""Behavioural model: its fit from the block benches, and its PSR against the transistors."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ferrule import print_figures
from ferrule.psr import CASES, ESR_ENDS, psr_db, read_sweeps

ROOT = Path(__file__).parents[1]
F0 = 200e3
OMEGA = 2 * math.pi * F0
I_LOAD = 10e-3
CODES = range(4)

# name, printed unit, scale of that unit, meaning
PARAMETERS = [
    ("vin_op", "v", 1, "supply of the fit"),
    ("vout_op", "v", 1, "output at 10 mA"),
    ("ea_op", "v", 1, "error amplifier output at 10 mA"),
    ("i_load", "ma", 1e-3, "load current of the fit"),
    ("well_offset", "mv", 1e-3, "well below vin, bulk path on"),
    ("beta", "", 1, "divider ratio"),
    ("a_ea", "", 1, "error amplifier gain"),
    ("tau_ea", "ns", 1e-9, "error amplifier pole time constant"),
    ("h_ea", "", 1, "error amplifier supply feedthrough"),
    ("tau_h", "ns", 1e-9, "time constant of the feedthrough's zero"),
    ("a_drv", "", 1, "driver gain, ea to pass VSG"),
    ("tau_drv", "ns", 1e-9, "driver pole time constant"),
    ("gm", "ms", 1e-3, "pass array gm in place"),
    ("c_gd", "pf", 1e-12, "pass gate-to-output capacitance"),
    ("g_leak", "ms", 1e-3, "supply to current, well at vin"),
    ("c_leak", "pf", 1e-12, "supply to current, capacitive part"),
    ("gmbs", "ms", 1e-3, "pass array gmbs"),
    ("c_bulk", "pf", 1e-12, "well to current, capacitive part"),
    ("gds", "ms", 1e-3, "pass array output conductance with its driver"),
    ("c_drain", "pf", 1e-12, "output capacitance of the array"),
    *((f"k{code}", "", 1, f"bulk gain, code {code}") for code in CODES),
    *((f"tau_k{code}", "ns", 1e-9, f"bulk path pole time constant, code {code}") for code in CODES),
]

DRIVER_FIGURES = [f"{source}_{name}" for source in ("ctrl", "vin", "vout")
                  for name in ("i_re_ms", "i_im_ms", "gate_re", "gate_im", "bulk_re", "bulk_im")]
BULK_FIGURES = ["offset_mv", "yb_re_ms", "yb_im_ms",
                *(f"k_code{code}" for code in CODES), *(f"k_deg_code{code}" for code in CODES)]
EA_FIGURES = ["ea_out_v", "vout_dc_v", "divider_beta", "ea_gain_200k", "ea_deg_200k",
              "vin_out_re", "vin_out_im", "vin_err_re", "vin_err_im"]

# ngspice goes on after most of these, so the log is read for them
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"no such vector|undefined parameter|can't evaluate|singular matrix|unable to open")
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def pole_fit(gain):
    """The gain g / (1 + j w tau) that is this complex gain at 200 kHz, as (g, tau)."""
    phase = cmath.phase(gain)
    if not -math.pi / 2 < phase <= 0:
        raise ValueError(f"a gain of {abs(gain):.4g} at {math.degrees(phase):.3g} deg does not lag by 0 to 90 deg, "
                         "so one pole cannot hold it")
    return abs(gain) / math.cos(phase), math.tan(-phase) / OMEGA


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def parse_figures(text, names, where):
    """The figures of a log printed as 'name = value'; each one asked for exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise ValueError(f"{where}: {name} printed {len(values)} times, once expected")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{where}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{where}: {name} = {values[0]} is not finite")
    return figures


def fit(driver, bulk, ea, vdd):
    """Model parameters (SI) from the figures of the driver, bulk and ea benches."""
    y_bulk = complex(bulk["yb_re_ms"], bulk["yb_im_ms"]) * 1e-3

    def through_pass(source):
        # the driver bench's well follows the bulk amplifier, so its share of the current comes off
        current = complex(driver[f"{source}_i_re_ms"], driver[f"{source}_i_im_ms"]) * 1e-3
        well = complex(driver[f"{source}_bulk_re"], driver[f"{source}_bulk_im"])
        return current - y_bulk * well

    drive = -complex(driver["ctrl_gate_re"], driver["ctrl_gate_im"])
    a_drv, tau_drv = pole_fit(drive)
    y_gate = through_pass("ctrl") / drive
    y_leak = through_pass("vin") + y_bulk
    y_out = -through_pass("vout")

    gain = polar(ea["ea_gain_200k"], ea["ea_deg_200k"])
    a_ea, tau_ea = pole_fit(gain)
    feedthrough = complex(ea["vin_out_re"], ea["vin_out_im"]) - gain * complex(ea["vin_err_re"], ea["vin_err_im"])
    numerator = feedthrough * (1 + 1j * OMEGA * tau_ea)

    parameters = {
        "vin_op": vdd,
        "vout_op": ea["vout_dc_v"],
        "ea_op": ea["ea_out_v"],
        "i_load": I_LOAD,
        "well_offset": bulk["offset_mv"] * 1e-3,
        "beta": ea["divider_beta"],
        "a_ea": a_ea,
        "tau_ea": tau_ea,
        "h_ea": numerator.real,
        "tau_h": numerator.imag / OMEGA,
        "a_drv": a_drv,
        "tau_drv": tau_drv,
        "gm": y_gate.real,
        "c_gd": -y_gate.imag / OMEGA,
        "g_leak": y_leak.real,
        "c_leak": y_leak.imag / OMEGA,
        "gmbs": -y_bulk.real,
        "c_bulk": -y_bulk.imag / OMEGA,
        "gds": y_out.real,
        "c_drain": y_out.imag / OMEGA,
    }
    for code in CODES:
        k, tau = pole_fit(polar(bulk[f"k_code{code}"], bulk[f"k_deg_code{code}"]))
        parameters[f"k{code}"] = k
        parameters[f"tau_k{code}"] = tau
    return parameters


def printed(parameters):
    figures = {}
    for name, unit, scale, _ in PARAMETERS:
        figures[f"{name}_{unit}" if unit else name] = parameters[name] / scale
    return figures


def code_steps(parameters):
    """Least and greatest ratio of one code's fitted bulk gain to the code below it."""
    gains = [parameters[f"k{code}"] for code in CODES]
    if any(not math.isfinite(gain) or gain <= 0 for gain in gains):
        raise ValueError(f"fitted bulk gains {gains} must be positive")
    steps = [upper / lower for lower, upper in zip(gains, gains[1:])]
    return {"k_step_min": min(steps), "k_step_max": max(steps)}


def parameter_text(parameters, corner):
    lines = [f"# Generated by python3 -m ferrule.model, the model bench, at corner {corner}: model/ferrule.va parameters, SI units"]
    for name, _, _, meaning in PARAMETERS:
        lines.append(f"{name} = {parameters[name]:.8g}  # {meaning}")
    return "\n".join(lines) + "\n"


def model_card(parameters):
    return "\n".join([".model ferrule_fit ferrule_model"] + [f"+ {name}={parameters[name]:.10g}" for name, *_ in PARAMETERS])


def psr_errors(transistor, model):
    """Per case, the larger |model - transistor| of the two ESR ends, then the largest of all."""
    errors = {case: max(abs(model[case, esr] - transistor[case, esr]) for esr in ESR_ENDS) for case in CASES}
    return max(errors.values()), errors


def at_200k(folder):
    return {key: psr_db(freq, vout, F0) for key, (freq, vout) in read_sweeps(folder).items()}


def worse_end(levels):
    return {case: max(levels[case, esr] for esr in ESR_ENDS) for case in CASES}


def deck(bench, includes, top=(), control=()):
    """A bench deck with the corner's includes after its title and the given top cell in place of cells/ferrule.spice."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    out = [lines[0], *includes]
    for line in lines[1:]:
        if re.match(r"(?i)\s*\.end\s*$", line):
            continue
        if re.match(r"(?i)\s*\.include\s+cells/ferrule\.spice\s*$", line):
            out += top
            continue
        if re.match(r"(?i)\s*\.(include|lib)\b", line):
            raise ValueError(f"benches/{bench}: unexpected '{line.strip()}'")
        out.append(line)
        if line.strip().lower() == ".control":
            out += control
    return out


def run_spice(folder, name, lines, vdd, parameters=()):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    # last, so they win over the header's and the deck's own
    settings = [f".param {key}={value}" for key, value in dict(parameters).items()]
    path.write_text("\n".join([*lines, f".param vdd={vdd}", *settings, ".end"]) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (error := SPICE_ERROR.search(text)):
        cause = error[0] if done.returncode == 0 else f"exit {done.returncode}"
        raise ValueError(f"{log}: ngspice failed ({cause.strip()})")
    return text


def compile_model(folder):
    osdi = folder / "ferrule.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/ferrule.va"), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise ValueError(f"openvaf failed on model/ferrule.va: {done.stderr.strip() or done.stdout.strip()}")
    return osdi


def bench_run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    corner_includes = [f'.include "{header}"', f'.include "{netlist}"']
    top = (ROOT / "cells/ferrule.spice").read_text().splitlines()

    def transistors(bench):
        return run_spice(folder / bench, bench, deck(f"{bench}.sp", corner_includes, top), vdd)

    # at most two ngspice runs at a time; the psr deck is the longest
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {bench: pool.submit(transistors, bench) for bench in ("psr", "driver", "bulk", "ea")}
        driver = parse_figures(runs["driver"].result(), DRIVER_FIGURES, "driver bench")
        bulk = parse_figures(runs["bulk"].result(), BULK_FIGURES, "bulk bench")
        ea = parse_figures(runs["ea"].result(), EA_FIGURES, "ea bench")
        parameters = fit(driver, bulk, ea, vdd)
        (folder / "model_params.txt").write_text(parameter_text(parameters, corner))

        osdi = compile_model(folder)
        macro = (ROOT / "model/ferrule.spice").read_text().splitlines() + [model_card(parameters)]
        model = pool.submit(run_spice, folder / "model", "psr_model",
                            deck("psr.sp", [], macro, [f"pre_osdi {osdi}"]), vdd)
        runs["psr"].result()
        model.result()

    transistor, behavioural = at_200k(folder / "psr"), at_200k(folder / "model")
    worst, errors = psr_errors(transistor, behavioural)
    figures = {"psr_error_db": worst}
    figures |= {f"psr_error_{case}_db": errors[case] for case in CASES}
    figures |= {f"psr_transistor_{case}_db": level for case, level in worse_end(transistor).items()}
    figures |= {f"psr_model_{case}_db": level for case, level in worse_end(behavioural).items()}
    return figures | code_steps(parameters) | printed(parameters)


def plot(folder, stem):
    """The run's PSR, model against transistors, and its parameter file, as STEM.png and STEM.txt."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    folder, stem = Path(folder), Path(stem)
    transistor, behavioural = read_sweeps(folder / "psr"), read_sweeps(folder / "model")
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, esr, ohms in zip(axes, ESR_ENDS, ("10", "100")):
        for index, case in enumerate(CASES):
            colour = f"C{index}"
            freq, vout = transistor[case, esr]
            axis.semilogx(freq, 20 * np.log10(np.abs(vout)), color=colour, label=case)
            freq, vout = behavioural[case, esr]
            axis.semilogx(freq, 20 * np.log10(np.abs(vout)), color=colour, linestyle="--")
        axis.axvline(F0, color="0.6", linewidth=0.8)
        axis.set_title(f"ESR {ohms} mOhm", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("PSR (dB)")
    axes[0].legend(fontsize=7, title="solid: transistors, dashed: model", title_fontsize=7)
    figure.suptitle(f"Model against extracted transistors, {folder.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(stem.with_suffix(".png"), dpi=80)
    shutil.copyfile(folder / "model_params.txt", stem.with_suffix(".txt"))
    return {}


def main(arguments):
    try:
        if arguments[:1] == ["plot"] and len(arguments) == 3:
            plot(*arguments[1:])
            return 0
        if arguments:
            raise ValueError("usage: python3 -m ferrule.model, or python3 -m ferrule.model plot RUN_DIR STEM")
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise ValueError(f"{', '.join(missing)} not set: run it as the model bench of signoff")
        print_figures(bench_run())
    except (OSError, ValueError, KeyError) as error:
        print(f"ferrule.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
