"""Phase margin from the loop bench's Middlebrook double injection."""

import re
import sys
from pathlib import Path

import numpy as np

from ferrule import run_command
from ferrule.wrdata import read_wrdata, vector

CASES = ("k0", "k1", "k2", "k3", "off")
CASE_NAME = re.compile(r"(k[0-3]|off)(_[A-Za-z0-9_]+)?")


def middlebrook(tv, ti):
    # tv = -v(y)/v(x) and ti = -i(y)/i(x), with both currents taken in the same
    # direction, from the driving side through the break towards the load
    return (tv * ti - 1) / (tv + ti + 2)


def crossover_index(freq, T):
    """Index k such that |T| falls through 1 between freq[k-1] and freq[k]."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    magnitude = np.abs(T)
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("T is not finite everywhere (tv + ti = -2 somewhere?)")
    if magnitude[0] <= 1:
        raise ValueError(f"|T| starts at {magnitude[0]:.3g}, not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError(f"|T| never falls below 1 up to {freq[-1]:g} Hz")
    return below[0]


def at_crossover(freq, T, values):
    """Interpolate values at the first unity crossing of |T|, in log frequency."""
    k = crossover_index(freq, T)
    gain_db = 20 * np.log10(np.abs(T[k - 1 : k + 1]))
    fraction = gain_db[0] / (gain_db[0] - gain_db[1])
    log_freq = np.log10(freq[k - 1 : k + 1])
    log_crossover = log_freq[0] + fraction * (log_freq[1] - log_freq[0])
    value = values[k - 1] + fraction * (values[k] - values[k - 1])
    return 10**log_crossover, value


def phase_deg(T):
    phase = np.degrees(np.unwrap(np.angle(T)))
    # a sign slip in tv or ti turns the loop around, so refuse it here
    if abs(phase[0]) > 90:
        raise ValueError(f"phase of T starts at {phase[0]:.1f} deg, T is not positive at low frequency")
    return phase


def unity_gain_hz(freq, T):
    crossover, _ = at_crossover(freq, T, np.abs(T))
    return float(crossover)


def phase_margin_deg(freq, T):
    _, phase = at_crossover(freq, T, phase_deg(T))
    return float(180 + phase)


def case_of(path):
    case = path.stem.removeprefix("loop_")
    match = CASE_NAME.fullmatch(case)
    if not match:
        raise ValueError(f"{path}: case must be k0 to k3 or off, with an optional _suffix")
    return case, match.group(1)


def measure(folder):
    if not Path(folder).is_dir():
        raise FileNotFoundError(f"{folder}: no such folder")
    paths = sorted(Path(folder).glob("loop_*.dat"))
    if not paths:
        raise FileNotFoundError(f"{folder}: no loop_*.dat files")

    figures = {}
    margins = []
    covered = set()
    for path in paths:
        case, code = case_of(path)
        covered.add(code)
        data = read_wrdata(path)
        if "frequency" not in data:
            raise ValueError(f"{path}: not an ac sweep (no frequency scale)")
        tv, ti = vector(data, "tv", path), vector(data, "ti", path)
        if not (np.iscomplexobj(tv) and np.iscomplexobj(ti)):
            raise ValueError(f"{path}: tv and ti must be complex ac vectors")
        freq, T = data["frequency"], middlebrook(tv, ti)
        try:
            margin = phase_margin_deg(freq, T)
            crossover = unity_gain_hz(freq, T)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        figures[f"phase_margin_{case}_deg"] = margin
        figures[f"crossover_{case}_khz"] = crossover / 1e3
        margins.append(margin)

    missing = [case for case in CASES if case not in covered]
    if missing:
        raise FileNotFoundError(f"{folder}: no loop file for {', '.join(missing)}")
    figures["phase_margin_deg"] = min(margins)
    return figures


def main(arguments):
    return run_command("ferrule.loop", "DIR", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
