"""Undershoot, overshoot and settling of vout around a load step up and back."""

import sys

import numpy as np

from ferrule import run_command
from ferrule.wrdata import read_wrdata, vector

# settled once vout stays within 1 mV of the level it ends the stretch at
BAND = 1e-3
TAIL = 10e-6
# a tail that moves more than this is still settling
FLAT = 0.2e-3
# the stimulus has left a level once it is 1% of the step away from it
GUARD = 0.01

FIGURES = ("undershoot_mv", "overshoot_mv", "settle_us")


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be rising")


def crossing(time, values, j, level):
    """Time between samples j and j + 1 at which values pass level."""
    fraction = (level - values[j]) / (values[j + 1] - values[j])
    return float(time[j] + fraction * (time[j + 1] - time[j]))


def edge_starts(time, step):
    """Times at which the stimulus leaves its level for the step up and for the step down."""
    low, high = np.min(step), np.max(step)
    span = high - low
    if not span > GUARD * max(abs(low), abs(high)):
        raise ValueError("the stimulus never steps")

    above = step > (low + high) / 2
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if len(edges) != 2:
        raise ValueError(f"the stimulus has {len(edges)} edges, not a step up and a step down")
    if above[edges[0]]:
        raise ValueError("the stimulus steps down first")

    starts = []
    for j, level in zip(edges, (low, high)):
        held = np.nonzero(np.abs(step[: j + 1] - level) <= GUARD * span)[0]
        if len(held) == 0:
            raise ValueError(f"the stimulus holds no level before its edge at {time[j] * 1e6:.3g} us")
        starts.append(float(time[held[-1]]))
    return starts


def level(time, vout, end, where):
    """Time-weighted mean of vout over the TAIL before end, which must be flat."""
    if end - TAIL < time[0]:
        raise ValueError(f"less than {TAIL * 1e6:g} us {where}")
    inside = (time >= end - TAIL) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"too few samples {where}")
    tail_time, tail_vout = time[inside], vout[inside]
    moves = np.ptp(tail_vout)
    if moves > FLAT:
        raise ValueError(f"vout still moves {moves * 1e3:.3g} mV in the {TAIL * 1e6:g} us {where}, not settled")
    return float(np.trapezoid(tail_vout, tail_time) / (tail_time[-1] - tail_time[0]))


def response(time, vout, start, end, before, where, end_where):
    """Undershoot below before, overshoot above the final level and settling, from start to end."""
    if end - start < 2 * TAIL:
        raise ValueError(f"only {(end - start) * 1e6:.3g} us after the {where}")
    final = level(time, vout, end, end_where)
    inside = np.nonzero((time >= start) & (time < end))[0]
    window = vout[inside]
    error = window - final

    # After a step up vout starts above its final level by the load regulation,
    # so overshoot counts only once vout has come down to that level.
    reached = np.nonzero(error <= 0)[0] if before > final else [0]
    overshoot = max(0.0, float(np.max(error[reached[0] :]))) if len(reached) else 0.0
    undershoot = max(0.0, before - float(np.min(window)))

    outside = np.nonzero(np.abs(error) > BAND)[0]
    if len(outside) == 0:
        settle = 0.0
    else:
        k = outside[-1]
        settle = crossing(time, vout - final, inside[k], np.sign(error[k]) * BAND) - start

    figures = {"undershoot_mv": undershoot * 1e3, "overshoot_mv": overshoot * 1e3, "settle_us": settle * 1e6}
    return figures, final


def with_worst(up, down):
    """Figures of both steps under _up and _down, then the larger of each under its own name."""
    figures = {}
    for direction, values in (("up", up), ("down", down)):
        for figure in FIGURES:
            stem, unit = figure.rsplit("_", 1)
            figures[f"{stem}_{direction}_{unit}"] = values[figure]
    for figure in FIGURES:
        figures[figure] = max(up[figure], down[figure])
    return figures


def summary(time, step, vin, vout, bulk):
    check_time(time)
    rise, fall = edge_starts(time, step)
    before = level(time, vout, rise, "before the step up")
    up, loaded = response(time, vout, rise, fall, before, "step up", "before the step down")
    down, _ = response(time, vout, fall, float(time[-1]), loaded, "step down", "at the end of the run")
    figures = with_worst(up, down)
    figures["forward_bias_v"] = float(np.max(vin - bulk))
    return figures


def measure(path):
    data = read_wrdata(path)
    if "time" not in data:
        raise ValueError(f"{path}: not a transient (no time scale)")
    vectors = [vector(data, name, path) for name in ("step", "vin", "vout", "xdut.bulk")]
    try:
        return summary(data["time"], *vectors)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main(arguments):
    return run_command("ferrule.loadstep", "FILE", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
