import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.loop import phase_margin_deg, unity_gain_hz
from ferrule.macro import break_loop, broken_top

ROOT = Path(__file__).parents[1]
CASES_DIR = Path(__file__).parent / "cases" / "macro"
MERGED = (CASES_DIR / "merged.spice").read_text()
FINGERS = (CASES_DIR / "fingers.spice").read_text()


def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return {index: line for index, (line, was) in enumerate(zip(new, old)) if line != was}


def test_merged_pair_moves_one_line():
    text, gates = break_loop(MERGED)
    assert gates == 2
    assert changed(MERGED, text) == {
        6: ".subckt ferrule vin vss vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood fb fb_x",
        8: "X2 ea_out fb_x xea_tail xea_tail sky130_fd_pr__pfet_01v8_lvt "
           "ad=1.65 as=1.65 pd=10.33 ps=10.33 w=10 l=2 mult=2 m=2",
    }


def test_finger_lines_across_continuations():
    text, gates = break_loop(FINGERS)
    assert gates == 2
    assert changed(FINGERS, text) == {
        2: "+ sink0 sink1 sink2 pgood fb fb_x",
        3: "X2 ea_out fb_x xea_tail xea_tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=2",
        6: "+ fb_x xea_tail xea_tail sky130_fd_pr__pfet_01v8_lvt",
    }


def test_line_endings_kept():
    text, _ = break_loop(MERGED.replace("\n", "\r\n"))
    assert text == break_loop(MERGED)[0].replace("\n", "\r\n")


def edit(text, start, old, new):
    """The text with old replaced by new in the one line that begins with start."""
    lines = text.splitlines(keepends=True)
    (index,) = [k for k, line in enumerate(lines) if line.startswith(start)]
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new, 1)
    return "".join(lines)


FAILURES = {
    "no top": (edit(MERGED, ".subckt ferrule ", "ferrule", "ferrule_core"), "no subckt ferrule"),
    "top twice": (MERGED + MERGED[MERGED.index("* ferrule, extracted"):], "defined twice"),
    "no ends": (MERGED[: MERGED.index(".ends ferrule\n")], "no .ends"),
    "no gate on fb": (edit(MERGED, "X2 ea_out", " fb ", " vref "), "no transistor"),
    "fb_x taken": (edit(MERGED, "Cw1 ", "fb", "fb_x"), "fb_x is already"),
    "fb a port": (edit(MERGED, ".subckt ferrule ", "pgood", "pgood fb"), "already has port fb"),
    "node missing": (edit(MERGED, "X2 ea_out", " xea_tail xea_tail", " xea_tail"), "3 nodes"),
    "spaced parameter": (edit(MERGED, "X2 ea_out", "ad=1.65", "ad = 1.65"), "garbled at '='"),
    "bare parameter": (edit(MERGED, "X2 ea_out", " l=2 ", " l "), "garbled at 'l'"),
    "fractional m": (edit(MERGED, "X2 ea_out", " m=2", " m=2.5"), "m=2.5"),
    "garbled elsewhere": (edit(MERGED, "X0 ", " w=10", " w="), "X0 is garbled"),
    "stray continuation": ("+ fb vss 1f\n" + MERGED, "line 1: a continuation"),
}


@pytest.mark.parametrize("text, message", FAILURES.values(), ids=FAILURES.keys())
def test_refused(text, message):
    with pytest.raises(ValueError, match=message):
        break_loop(text)


AMPLIFIER = """* ferrule_ea, extracted
.subckt ferrule_ea vin vss inp inn out nbias
X0 mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 as=1.65 pd=10.33 ps=10.33 w=10 l=2 mult=2 m=2
X2 out inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 as=1.65 pd=10.33 ps=10.33 w=10 l=2 mult=2 m=2
Cw2 inn out 1.75827e-15
.ends ferrule_ea
"""


def test_amplifier_input_broken_inside_its_own_cell():
    text, gates = break_loop(AMPLIFIER, "ferrule_ea", "inn", "inn_x", net_is_port=True)
    assert gates == 2
    assert changed(AMPLIFIER, text) == {
        1: ".subckt ferrule_ea vin vss inp inn out nbias inn_x",
        3: "X2 out inn_x tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 as=1.65 pd=10.33 ps=10.33 w=10 l=2 mult=2 m=2",
    }


def test_amplifier_input_must_be_a_port():
    with pytest.raises(ValueError, match="has no port mirror"):
        break_loop(AMPLIFIER, "ferrule_ea", "mirror", "mirror_x", net_is_port=True)


def test_broken_top_wires_the_amplifier_to_the_break():
    lines = broken_top()
    assert ".subckt ferrule vin vss vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood fb fb_x" in lines
    assert "xea vin vss vref fb ea_out ibias fb_x ferrule_ea" in lines
    assert sum(" fb_x" in line for line in lines) == 2


def toy_loop(freq, esr):
    """Loop gain of toy.spice in the bench: 1 mS into 100k and 1.59 nF, 1 ohm into the output, 10k/10k divider."""
    s = 2j * np.pi * freq
    amplifier = 1 / (1 / 100e3 + s * 1.59155e-9)
    bottom = 1 / (1 / 10e3 + s * 2e-12)
    load = 1 / (1 / (1 / (s * 1e-6) + esr) + 1 / (10e3 + bottom))
    return 1e-3 * amplifier * load / (load + 1) * bottom / (10e3 + bottom)


def run_command(folder, netlist="toy.spice", arguments=("loop",), **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {
        "OPENBLAS_NUM_THREADS": "1",
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(CASES_DIR / "toy_header.spice"),
        "SIGNOFF_NETLIST": str(CASES_DIR / netlist),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_CORNER": "tt",
    } | settings
    return subprocess.run([sys.executable, "-m", "ferrule.macro", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("settings, esr", [({}, 0.1), ({"SIGNOFF_ESR": "1", "SIGNOFF_ILOAD": "1e-4"}, 1.0)])
def test_toy_macro_in_ngspice(tmp_path, settings, esr):
    # the toy header sets esr=5 and vdd=1.0, which the bench's own settings must override
    done = run_command(tmp_path, **settings)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}

    freq = np.logspace(1, 8, 281)
    assert figures["phase_margin_deg"] == pytest.approx(phase_margin_deg(freq, toy_loop(freq, esr)), abs=0.1)
    assert figures["crossover_off_khz"] == pytest.approx(unity_gain_hz(freq, toy_loop(freq, esr)) / 1e3, rel=0.005)
    assert figures["forward_bias_v"] == pytest.approx(1.8 * 1e3 / (1e3 + 1e6), rel=1e-4)
    assert figures["loop_break_gates"] == 2
    assert "fb_x" in (tmp_path / "ferrule_broken.spice").read_text()


@pytest.mark.parametrize("netlist, settings, message", [
    ("merged.spice", {"SIGNOFF_NETLIST": str(CASES_DIR / "missing.spice")}, "missing.spice"),
    ("toy_header.spice", {}, "no subckt ferrule"),
    ("toy.spice", {"SIGNOFF_ESR": "0.1x"}, "SIGNOFF_ESR=0.1x is not a number"),
    ("toy.spice", {"SIGNOFF_VDD": ""}, "SIGNOFF_VDD not set"),
])
def test_command_fails(tmp_path, netlist, settings, message):
    done = run_command(tmp_path, netlist, **settings)
    assert done.returncode != 0 and message in done.stderr and done.stdout == ""


def test_command_fails_on_an_ngspice_error(tmp_path):
    netlist = tmp_path / "toy.spice"
    text = (CASES_DIR / "toy.spice").read_text()
    netlist.write_text(text[: text.index(".subckt toy_nfet")])
    done = run_command(tmp_path / "run", SIGNOFF_NETLIST=str(netlist))
    assert done.returncode != 0 and "ngspice failed" in done.stderr and done.stdout == ""


def test_command_needs_its_argument(tmp_path):
    done = run_command(tmp_path, arguments=())
    assert done.returncode != 0 and "usage" in done.stderr
