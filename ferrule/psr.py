"""Supply rejection from the psr bench's ac sweeps."""

import sys
from pathlib import Path

import numpy as np

from ferrule import run_command
from ferrule.wrdata import read_wrdata, vector

CODES = ("k0", "k1", "k2", "k3")
CASES = CODES + ("off",)
ESR_ENDS = ("lo", "hi")


def value_at(freq, h, f0):
    """|h| in dB at f0, interpolated linearly in dB against log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(h))
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    if not np.all(np.isfinite(magnitude) & (magnitude > 0)):
        raise ValueError("transfer is zero or not finite somewhere in the sweep")
    return float(np.interp(np.log10(f0), np.log10(freq), 20 * np.log10(magnitude)))


def complex_at(freq, h, f0):
    """h at f0, real and imaginary parts interpolated against log frequency."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    x = np.log10(freq)
    return complex(np.interp(np.log10(f0), x, h.real), np.interp(np.log10(f0), x, h.imag))


def gain_over_optimum(code_sweep, off_sweep, f0):
    # vout is linear in the bulk gain k and the bulk-off case is k = 0, so
    # 1 - vout(code) / vout(off) is the code's k over the k that nulls vout.
    # Its real part is taken, so that a bulk path of the wrong sign reads negative.
    freq, vout = code_sweep
    off_freq, off_vout = off_sweep
    if len(freq) != len(off_freq) or not np.allclose(freq, off_freq):
        raise ValueError("code and bulk-off sweeps have different frequencies")
    if not np.all(np.abs(off_vout) > 0):
        raise ValueError("bulk-off transfer is zero somewhere in the sweep")
    return (1 - complex_at(freq, np.asarray(vout) / np.asarray(off_vout), f0)).real


def psr_db(freq, vout, f0):
    # the supply carries an ac source of 1, so vout is the transfer itself
    return value_at(freq, vout, f0)


def read_sweeps(folder):
    sweeps = {}
    for case in CASES:
        for esr in ESR_ENDS:
            path = Path(folder) / f"psr_{case}_{esr}.dat"
            data = read_wrdata(path)
            if "frequency" not in data:
                raise ValueError(f"{path}: not an ac sweep (no frequency scale)")
            vout = vector(data, "vout", path)
            if not np.iscomplexobj(vout):
                raise ValueError(f"{path}: vout is real, the complex ac vector is needed")
            sweeps[case, esr] = (data["frequency"], vout)
    return sweeps


def worse_esr_at_200k(sweeps):
    """Each case's PSR at 200 kHz, in dB, at the worse of the two ESR ends."""
    at_200k = {key: psr_db(freq, vout, 200e3) for key, (freq, vout) in sweeps.items()}
    return at_200k, {case: max(at_200k[case, esr] for esr in ESR_ENDS) for case in CASES}


def best_code(worse_esr):
    """Index of the code with the lowest PSR at 200 kHz."""
    return min(range(len(CODES)), key=lambda index: worse_esr[CODES[index]])


def summary(sweeps):
    at_200k, worse_esr = worse_esr_at_200k(sweeps)
    best = best_code(worse_esr)
    code = CODES[best]
    improvement = min(at_200k["off", esr] - at_200k[code, esr] for esr in ESR_ENDS)
    at_1m = max(psr_db(*sweeps[code, esr], 1e6) for esr in ESR_ENDS)

    figures = {f"psr_200k_{case}_db": worse_esr[case] for case in CASES}
    figures["psr_200k_db"] = worse_esr[code]
    figures["best_code"] = best
    figures["improvement_200k_db"] = improvement
    figures["psr_1m_db"] = at_1m

    # each code's gain over the optimum, at the ESR end farther from 1
    for index, case in enumerate(CODES):
        ratios = [gain_over_optimum(sweeps[case, esr], sweeps["off", esr], 200e3) for esr in ESR_ENDS]
        figures[f"k{index}_over_opt"] = max(ratios, key=lambda ratio: abs(ratio - 1))
    return figures


def measure(folder):
    return summary(read_sweeps(folder))


def main(arguments):
    return run_command("ferrule.psr", "DIR", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
