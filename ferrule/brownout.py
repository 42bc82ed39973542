"""Reverse current, forward bias, pgood and recovery of vout through a dip or a collapse of vin."""

import sys

import numpy as np

from ferrule import run_command
from ferrule.loadstep import check_time
from ferrule.wrdata import read_wrdata, vector

# the supply has left a level once it is 1% of its swing away from it
GUARD = 0.01
# reverse current is averaged from this long after vout passes vin
REVERSE_WAIT = 10e-6
# pgood counts as low under 20% and as high over 80% of the supply before the dip
LOW = 0.2
HIGH = 0.8
# pgood is given this long to fall after the dip starts before it must stay low
PGOOD_WAIT = 10e-6
# recovery: the final level is the mean of the last stretch, settled within 2% of it
TAIL = 20e-6
BAND = 0.02
# pgood must be low with vout under 90% of its level, its 93% window less the largest hysteresis
WINDOW = 0.90


def edges(time, vin):
    """Supply before the dip, the dip's level, the time it leaves the supply and the time it rises again (or None)."""
    supply, bottom = float(vin[0]), float(np.min(vin))
    swing = supply - bottom
    if not swing > GUARD * supply:
        raise ValueError("vin never dips")
    left = np.nonzero(vin < supply - GUARD * swing)[0]
    fall = float(time[left[0]])
    at_bottom = np.nonzero(vin <= bottom + GUARD * swing)[0]
    last = at_bottom[-1]
    if last == len(vin) - 1:
        return supply, bottom, fall, None
    if vin[-1] < supply - GUARD * swing:
        raise ValueError("vin rises from its dip but does not come back to its level")
    return supply, bottom, fall, float(time[last])


def first_crossing(time, values, start):
    """First time at or after start at which values turn positive, or None."""
    above = np.nonzero((time >= start) & (values > 0))[0]
    return float(time[above[0]]) if len(above) else None


def window_mean(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"too few samples between {start * 1e6:.3g} and {end * 1e6:.3g} us")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def reverse_figures(time, vin, vout, ireverse, end):
    """Peak reverse current and its mean from REVERSE_WAIT after vout passes vin to end, both in mA."""
    crossed = first_crossing(time, vout - vin, 0.0)
    if crossed is None:
        raise ValueError("vout never passes vin")
    start = crossed + REVERSE_WAIT
    if start >= end:
        raise ValueError(f"vout passes vin at {crossed * 1e6:.3g} us, under {REVERSE_WAIT * 1e6:g} us before {end * 1e6:.3g} us")
    flowing_back = np.maximum(ireverse, 0.0)
    return {
        "reverse_peak_ma": float(np.max(flowing_back)) * 1e3,
        "reverse_mean_ma": window_mean(time, flowing_back, start, end) * 1e3,
    }


def junction_figures(vin, vout, bulk):
    return {
        "drain_bias_v": float(np.max(vout - bulk)),
        "source_bias_v": float(np.max(vin - bulk)),
    }


def pgood_fall(time, pgood, supply, fall):
    """Time from fall until pgood is first low."""
    low = np.nonzero((time >= fall) & (pgood < LOW * supply))[0]
    if len(low) == 0:
        raise ValueError("pgood never goes low")
    return float(time[low[0]] - fall)


def recovery(time, vout, ireverse, rise, supply, pgood):
    """Overshoot, settling within BAND, peak supply current, pgood before vout is in its window and pgood's return after vin rises again."""
    if time[-1] - rise < 2 * TAIL:
        raise ValueError(f"only {(time[-1] - rise) * 1e6:.3g} us after vin rises again")
    final = window_mean(time, vout, time[-1] - TAIL, time[-1])
    after = time >= rise
    error = vout[after] - final
    outside = np.nonzero(np.abs(error) > BAND * final)[0]
    settle = 0.0 if len(outside) == 0 else float(time[after][outside[-1]] - rise)
    if len(outside) and outside[-1] == len(error) - 1:
        raise ValueError("vout ends outside its band")

    # pgood while vout is still under its window after vin returns, printed where that happens
    early = vout[after] < WINDOW * final
    figures = {"pgood_early_v": float(np.max(pgood[after][early]))} if early.any() else {}

    high = pgood[after] > HIGH * supply
    if not high[-1]:
        raise ValueError("pgood is not high at the end of the run")
    dropped = np.nonzero(~high)[0]
    back = 0.0 if len(dropped) == 0 else float(time[after][dropped[-1] + 1] - rise)
    figures.update({
        "overshoot_pct": max(0.0, float(np.max(error)) / final * 100),
        "settle_us": settle * 1e6,
        "recovery_peak_ma": float(np.max(-ireverse[after])) * 1e3,
        "pgood_back_us": back * 1e6,
    })
    return figures


def brownout(time, vin, vout, bulk, pgood, ireverse):
    check_time(time)
    supply, _, fall, rise = edges(time, vin)
    if rise is None:
        raise ValueError("vin does not rise again, a power-down and not a brown-out")
    figures = junction_figures(vin, vout, bulk)
    figures.update(reverse_figures(time, vin, vout, ireverse, rise))
    figures["pgood_fall_us"] = pgood_fall(time, pgood, supply, fall) * 1e6
    held = (time >= fall + PGOOD_WAIT) & (time <= rise)
    figures["pgood_dip_v"] = float(np.max(pgood[held]))
    figures.update(recovery(time, vout, ireverse, rise, supply, pgood))
    return figures


def powerdown(time, vin, vout, bulk, pgood, ireverse):
    check_time(time)
    supply, _, fall, rise = edges(time, vin)
    if rise is not None:
        raise ValueError("vin rises again, a brown-out and not a power-down")
    figures = junction_figures(vin, vout, bulk)
    figures.update(reverse_figures(time, vin, vout, ireverse, float(time[-1])))

    # pgood may stay high while vout still regulates on a slow fall, so it is timed from the moment
    # vin drops under vout
    crossed = first_crossing(time, vout - vin, fall)
    figures["pgood_fall_us"] = pgood_fall(time, pgood, supply, crossed) * 1e6
    figures["pgood_late_v"] = float(np.max(pgood[time >= crossed + PGOOD_WAIT]))
    return figures


KINDS = {"brownout": brownout, "powerdown": powerdown}


def measure(kind, path):
    if kind not in KINDS:
        raise ValueError(f"unknown run '{kind}', not one of {', '.join(KINDS)}")
    data = read_wrdata(path)
    if "time" not in data:
        raise ValueError(f"{path}: not a transient (no time scale)")
    vectors = [vector(data, name, path) for name in ("vin", "vout", "xdut.bulk", "pgood", "ireverse")]
    try:
        return KINDS[kind](data["time"], *vectors)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main(arguments):
    return run_command("ferrule.brownout", "KIND FILE", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
