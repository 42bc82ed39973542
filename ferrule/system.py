"""Checkpoint comparison for the whole-circuit transient."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

from ferrule import run_command
from ferrule.wrdata import read_wrdata, vector

VECTORS = ("vout", "pgood", "bulk_off", "sink0", "sink1", "sink2", "vin", "nbias", "isupply")
HEADER = ["time_us", "bulk_off", "sink", "pgood"]
VOUT_TARGET = 1.5


def parse_checkpoint(fields, where):
    if len(fields) != len(HEADER):
        raise ValueError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
    try:
        time_us = float(fields[0])
        bulk_off, sink, pgood = (int(field) for field in fields[1:])
    except ValueError:
        raise ValueError(f"{where}: cannot read {','.join(fields)}") from None
    if not math.isfinite(time_us) or bulk_off not in (0, 1) or pgood not in (0, 1) or not 0 <= sink <= 7:
        raise ValueError(f"{where}: value out of range in {','.join(fields)}")
    return time_us * 1e-6, bulk_off, sink, pgood


def read_checkpoints(path):
    """Return the expected states as arrays: time (s), bulk_off, sink, pgood."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))

    if not rows or [field.strip() for field in rows[0]] != HEADER:
        raise ValueError(f"{path}: header must be {','.join(HEADER)}")
    checkpoints = [
        parse_checkpoint([field.strip() for field in row], f"{path}:{number}")
        for number, row in enumerate(rows[1:], start=2)
        if any(field.strip() for field in row)
    ]
    if not checkpoints:
        raise ValueError(f"{path}: no checkpoints")
    return tuple(np.array(column) for column in zip(*checkpoints))


def sample(time, values, at):
    if np.any(at < time[0]) or np.any(at > time[-1]):
        outside = at[(at < time[0]) | (at > time[-1])][0] * 1e6
        run = f"{time[0] * 1e6:g} to {time[-1] * 1e6:g} us"
        raise ValueError(f"checkpoint at {outside:g} us is outside the run ({run})")
    return np.interp(at, time, values)


def logic_level(values, vin):
    return (values > vin / 2).astype(int)


def sink_code(sink0, sink1, sink2):
    return sink0 + 2 * sink1 + 4 * sink2


def summary(data, checkpoints):
    time = data["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be rising")
    at, bulk_off, sink, pgood = checkpoints
    value = {name: sample(time, data[name], at) for name in VECTORS}

    def level(name):
        return logic_level(value[name], value["vin"])

    code = sink_code(level("sink0"), level("sink1"), level("sink2"))
    decoder_wrong = (level("bulk_off") != bulk_off) | (code != sink)
    return {
        "vout_error_pct": float(np.max(np.abs(value["vout"] - VOUT_TARGET) / VOUT_TARGET * 100)),
        "pgood_errors": int(np.sum(level("pgood") != pgood)),
        "decoder_errors": int(np.sum(decoder_wrong)),
        "nbias_min_v": float(np.min(value["nbias"])),
        "isupply_max_ma": float(np.max(value["isupply"]) * 1e3),
    }


def measure(data_path, table_path):
    data = read_wrdata(data_path)
    if "time" not in data:
        raise ValueError(f"{data_path}: not a transient (no time scale)")
    vectors = {name: vector(data, name, data_path) for name in VECTORS}
    vectors["time"] = data["time"]
    checkpoints = read_checkpoints(table_path)
    try:
        return summary(vectors, checkpoints)
    except ValueError as error:
        raise ValueError(f"{data_path}: {error}") from None


def main(arguments):
    return run_command("ferrule.system", "DATFILE CSVFILE", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
