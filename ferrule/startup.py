"""Settling and overshoot of vout after the supply ramp."""

import sys

import numpy as np

from ferrule import run_command
from ferrule.wrdata import read_wrdata, vector

TAIL = 20e-6
BAND = 0.02
TAIL_RIPPLE = 0.01
STARTED = 0.5


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be rising")


def tail(time, vout, length=TAIL):
    """Samples of the last stretch of the run, starting with one interpolated at its edge."""
    start = time[-1] - length
    if start < time[0]:
        duration = (time[-1] - time[0]) * 1e6
        raise ValueError(f"the run lasts {duration:.3g} us, shorter than the {length * 1e6:g} us tail")
    inside = time > start
    return (
        np.concatenate(([start], time[inside])),
        np.concatenate(([np.interp(start, time, vout)], vout[inside])),
    )


def final_value(time, vout):
    # weight by time, because the transient step is not uniform
    tail_time, tail_vout = tail(time, vout)
    final = np.trapezoid(tail_vout, tail_time) / (tail_time[-1] - tail_time[0])
    if final < STARTED:
        raise ValueError(f"vout ends at {final:.3g} V, the regulator never started")
    ripple = np.ptp(tail_vout)
    if ripple > TAIL_RIPPLE * final:
        raise ValueError(f"vout moves {ripple * 1e3:.3g} mV in the last {TAIL * 1e6:g} us, still not settled")
    return float(final)


def settle_time(time, vout, final, band=BAND):
    """Time after which |vout - final| stays within band * final."""
    error = vout - final
    limit = band * final
    outside = np.nonzero(np.abs(error) > limit)[0]
    if len(outside) == 0:
        raise ValueError("vout starts inside the band, so the run did not start from zero")
    j = outside[-1]
    if j == len(vout) - 1:
        raise ValueError("vout ends outside the band")
    edge = np.sign(error[j]) * limit
    fraction = (edge - error[j]) / (error[j + 1] - error[j])
    return float(time[j] + fraction * (time[j + 1] - time[j]))


def overshoot_pct(vout, final):
    return float(max(0.0, (np.max(vout) - final) / final * 100))


def summary(time, vout):
    check_time(time)
    final = final_value(time, vout)
    return {
        "settle_us": settle_time(time, vout, final) * 1e6,
        "overshoot_pct": overshoot_pct(vout, final),
    }


def measure(path):
    data = read_wrdata(path)
    if "time" not in data:
        raise ValueError(f"{path}: not a transient (no time scale)")
    vout = vector(data, "vout", path)
    try:
        return summary(data["time"], vout)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main(arguments):
    return run_command("ferrule.startup", "FILE", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
