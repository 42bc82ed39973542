"""Output noise from the noise bench: densities, the integral over the audio band, and the code it holds at."""

import re
import sys
from pathlib import Path

import numpy as np

from ferrule import run_command
from ferrule.psr import CASES, CODES, best_code, read_sweeps, worse_esr_at_200k
from ferrule.wrdata import read_wrdata, vector

SPOTS = (1e3, 100e3)
BAND = (10.0, 100e3)
WIDE = (10.0, 1e6)
# ngspice integrates the same density its own way; a larger gap is a fault in one of them
AGREEMENT = 0.01


def check_sweep(freq, density, path=""):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    where = f"{path}: " if path else ""
    if len(freq) < 2 or len(freq) != len(density):
        raise ValueError(f"{where}a noise sweep needs two points or more, with a density at each")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{where}frequency must be positive and rising")
    if not np.all(np.isfinite(density) & (density > 0)):
        raise ValueError(f"{where}noise density is zero, negative or not finite somewhere")
    return freq, density


def density_at(freq, density, f0):
    """Density at f0, interpolated as a power law between the two points around it."""
    freq, density = check_sweep(freq, density)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(f0), np.log(freq), np.log(density))))


def integrated(freq, density, f1, f2):
    """rms noise from f1 to f2: the integral of density squared, each interval taken as a power law.

    A power law is exact for white and 1/f noise and for a single pole's skirts, so
    the sweep's own points need no refinement."""
    freq, density = check_sweep(freq, density)
    if not freq[0] <= f1 < f2 <= freq[-1]:
        raise ValueError(f"the band {f1:g} to {f2:g} Hz is not inside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    inner = (freq > f1) & (freq < f2)
    points = np.concatenate(([f1], freq[inner], [f2]))
    power = np.array([density_at(freq, density, f) for f in points]) ** 2

    total = 0.0
    for fa, fb, sa, sb in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = fb / fa
        slope = np.log(sb / sa) / np.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += sa * fa * np.log(ratio)
        else:
            total += sa * fa * (ratio ** (slope + 1) - 1) / (slope + 1)
    return float(np.sqrt(total))


def read_noise(folder, case):
    path = Path(folder) / f"noise_{case}.dat"
    data = read_wrdata(path)
    if "frequency" not in data:
        raise ValueError(f"{path}: not a noise sweep (no frequency scale)")
    density = vector(data, "onoise_spectrum", path)
    if np.iscomplexobj(density):
        raise ValueError(f"{path}: onoise_spectrum is complex, a density is real")
    return check_sweep(data["frequency"], density, path)


def ngspice_integrals(log_text, name):
    """ngspice's own integral of each case, from the deck's echo lines in run.log."""
    values = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"\s*ngspice_" + name.replace("CASE", r"(\w+?)") + r"\s*=\s*(\S+)\s*", line)
        if match:
            value = float(match.group(2))
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"run.log: ngspice's integral for {match.group(1)} is {match.group(2)}")
            values[match.group(1)] = value
    missing = [case for case in CASES if case not in values]
    if missing:
        raise ValueError(f"run.log has no ngspice integral {name} for {', '.join(missing)}")
    return values


def check_integrals(noise_sweeps, log_text):
    """Our integral against ngspice's, over the band and to 1 MHz."""
    for name, band in (("band_CASE_v", BAND), ("total_CASE_10_1meg_v", WIDE)):
        theirs = ngspice_integrals(log_text, name)
        for case, sweep in noise_sweeps.items():
            own = integrated(*sweep, *band)
            if not abs(own - theirs[case]) <= AGREEMENT * theirs[case]:
                raise ValueError(f"{case}: {own * 1e6:.4g} uVrms from {band[0]:g} to {band[1]:g} Hz here, "
                                 f"{theirs[case] * 1e6:.4g} by ngspice")


def case_figures(sweep, prefix):
    freq, density = sweep
    figures = {f"{prefix}_{int(f / 1e3)}k_nv": density_at(freq, density, f) * 1e9 for f in SPOTS}
    figures[f"{prefix}_uvrms"] = integrated(freq, density, *BAND) * 1e6
    # up to 1 MHz, past the loop's crossing, for loads that sample wider than the band
    figures[f"{prefix}_1m_uvrms"] = integrated(freq, density, *WIDE) * 1e6
    return figures


def summary(psr_sweeps, noise_sweeps):
    _, worse_esr = worse_esr_at_200k(psr_sweeps)
    best = best_code(worse_esr)
    figures = {"best_code": best}
    figures.update(case_figures(noise_sweeps[CODES[best]], "noise"))
    figures.update(case_figures(noise_sweeps["off"], "noise_off"))
    # the worst code, so a datasheet figure holds at every trim
    figures["noise_worst_code_uvrms"] = max(integrated(*noise_sweeps[code], *BAND) for code in CODES) * 1e6
    return figures


def measure(folder):
    noise_sweeps = {case: read_noise(folder, case) for case in CASES}
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no such file")
    check_integrals(noise_sweeps, log.read_text())
    return summary(read_sweeps(folder), noise_sweeps)


def main(arguments):
    return run_command("ferrule.noise", "DIR", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
