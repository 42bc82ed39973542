"""Forward bias, output excursion and settling from the line transient bench."""

import sys
from pathlib import Path

import numpy as np

from ferrule import run_command
from ferrule.wrdata import read_wrdata, vector

CODES = ("k0", "k1", "k2", "k3")
LOADS = ("full", "light")

# settled once vout stays within 1 mV of the level it ends the stretch at
BAND = 1e-3
TAIL = 10e-6
LEAST_STEP = 0.05


def supply_edges(time, vin):
    """Times at which vin crosses the middle of its range, interpolated."""
    low, high = np.min(vin), np.max(vin)
    if high - low < LEAST_STEP:
        raise ValueError(f"vin moves only {(high - low) * 1e3:.3g} mV, no supply step")
    above = vin > (low + high) / 2
    edges = []
    for j in np.nonzero(above[1:] != above[:-1])[0]:
        middle = (low + high) / 2
        fraction = (middle - vin[j]) / (vin[j + 1] - vin[j])
        edges.append(float(time[j] + fraction * (time[j + 1] - time[j])))
    return edges


def departures(time, vin, edges):
    """Times at which vin leaves its level on the way to each edge's middle."""
    low, high = np.min(vin), np.max(vin)
    guard = 0.01 * (high - low)
    result = []
    for edge in edges:
        before = np.nonzero(time < edge)[0]
        rising = vin[before[-1]] < (low + high) / 2
        level = vin[before] <= low + guard if rising else vin[before] >= high - guard
        if not np.any(level):
            raise ValueError(f"vin holds no level before its edge at {edge * 1e6:.3g} us")
        result.append(float(time[before[np.nonzero(level)[0][-1]]]))
    return result


def end_level(time, vout, start, end):
    """Time-weighted mean of the last TAIL of [start, end], which must be flat."""
    if end - start < 2 * TAIL:
        raise ValueError(f"only {(end - start) * 1e6:.3g} us between supply edges")
    inside = (time >= end - TAIL) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few samples before the next supply edge")
    tail_time, tail_vout = time[inside], vout[inside]
    if np.ptp(tail_vout) > BAND:
        raise ValueError(f"vout still moves {np.ptp(tail_vout) * 1e3:.3g} mV before the next supply edge")
    return float(np.trapezoid(tail_vout, tail_time) / (tail_time[-1] - tail_time[0]))


def after_edge(time, vout, start, end):
    """Largest excursion from the final level and the time to settle within BAND of it."""
    final = end_level(time, vout, start, end)
    inside = np.nonzero((time >= start) & (time <= end))[0]
    error = vout[inside] - final
    excursion = float(np.max(np.abs(error)))
    outside = np.nonzero(np.abs(error) > BAND)[0]
    if len(outside) == 0:
        return excursion, 0.0
    j = inside[outside[-1]]
    edge = np.sign(vout[j] - final) * BAND
    fraction = (edge - (vout[j] - final)) / (vout[j + 1] - vout[j])
    return excursion, float(time[j] + fraction * (time[j + 1] - time[j]) - start)


def one_case(time, vin, vout, bulk):
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be rising")
    edges = supply_edges(time, vin)
    if not edges:
        raise ValueError("vin never crosses the middle of its range")
    # a stretch ends where the supply starts to move again
    stretches = zip(edges, departures(time, vin, edges[1:]) + [float(time[-1])])
    moves = [after_edge(time, vout, start, end) for start, end in stretches]
    return {
        "forward_bias_v": float(np.max(vin - bulk)),
        "excursion_mv": max(move[0] for move in moves) * 1e3,
        "settle_us": max(move[1] for move in moves) * 1e6,
    }


def read_case(path):
    data = read_wrdata(path)
    if "time" not in data:
        raise ValueError(f"{path}: not a transient (no time scale)")
    vectors = [vector(data, name, path) for name in ("vin", "vout", "xdut.bulk")]
    try:
        return one_case(data["time"], *vectors)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def summary(cases):
    """Worst of each figure over the cases."""
    names = ("forward_bias_v", "excursion_mv", "settle_us")
    return {name: max(case[name] for case in cases) for name in names}


def measure(folder):
    paths = [Path(folder) / f"line_{code}_{load}.dat" for code in CODES for load in LOADS]
    return summary([read_case(path) for path in paths])


def main(arguments):
    return run_command("ferrule.line", "DIR", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
