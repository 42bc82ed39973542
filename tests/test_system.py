import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.system import measure, read_checkpoints
from ferrule.wrdata import write_wrdata

ROOT = Path(__file__).parents[1]
TIME = np.round(np.arange(0, 2001) * 0.1, 1) * 1e-6

TABLE = """time_us,bulk_off,sink,pgood
10,0,0,0
50,0,0,1
80,1,0,1
100.05,1,5,1
120,1,3,1
160,1,6,1
"""

# (time_us, bulk_off, sink, pgood) from each instant on
STATES = [(0, 0, 0, 0), (45, 0, 0, 1), (75, 1, 0, 1), (95, 1, 5, 1), (115, 1, 3, 1), (155, 1, 6, 1)]


def knots(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-6, values)


def state_at(column):
    starts = np.array([state[0] for state in STATES]) * 1e-6
    values = np.array([state[column] for state in STATES])
    return values[np.searchsorted(starts, TIME, side="right") - 1]


def waveforms(vout_high=1.509, late_vin=1.5):
    # after 150 us vin drops and every high output sits at 0.8 V, which is high only against that vin
    vin = np.where(TIME < 150e-6, 1.8, late_vin)
    high = np.where(TIME < 150e-6, 1.8, 0.8)
    sink = state_at(2)
    return {
        "vout": knots(
            [(0, 1.5), (99.9, 1.5), (100, 1.48), (100.1, 1.49), (100.2, 1.5), (119.9, 1.5), (120, vout_high), (120.1, 1.5)]
        ),
        "pgood": high * state_at(3),
        "bulk_off": high * state_at(1),
        "sink0": high * (sink & 1),
        "sink1": high * (sink >> 1 & 1),
        "sink2": high * (sink >> 2 & 1),
        "vin": vin,
        "nbias": knots([(0, 0.6), (99, 0.6), (100, 0.2), (100.1, 0.2), (101, 0.6), (130, 0.6), (131, 0.05), (132, 0.6)]),
        "isupply": knots([(0, 10e-3), (50, 10.5e-3), (60, 10e-3), (70, 1e-3), (140, 1e-3), (141, 20e-3), (142, 1e-3)]),
    }


def write_case(folder, table=TABLE, **changes):
    data_path, table_path = folder / "system.dat", folder / "checkpoints.csv"
    write_wrdata(data_path, "time", TIME, waveforms(**changes))
    table_path.write_text(table)
    return data_path, table_path


def test_figures(tmp_path):
    figures = measure(*write_case(tmp_path))
    assert figures["vout_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["pgood_errors"] == 0
    assert figures["decoder_errors"] == 0
    assert figures["nbias_min_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["isupply_max_ma"] == pytest.approx(10.5, abs=1e-6)


def test_worst_vout_error_from_either_side(tmp_path):
    figures = measure(*write_case(tmp_path, vout_high=1.53))
    assert figures["vout_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_logic_level_follows_vin(tmp_path):
    # with vin still at 1.8 V, the 0.8 V outputs read low at the 160 us checkpoint
    figures = measure(*write_case(tmp_path, late_vin=1.8))
    assert figures["pgood_errors"] == 1
    assert figures["decoder_errors"] == 1


def test_wrong_states_are_counted(tmp_path):
    table = TABLE.replace("50,0,0,1", "50,0,0,0")
    table = table.replace("100.05,1,5,1", "100.05,1,4,1").replace("120,1,3,1", "120,0,3,1")
    figures = measure(*write_case(tmp_path, table=table))
    assert figures["pgood_errors"] == 1
    assert figures["decoder_errors"] == 2


def test_sink_bit_order(tmp_path):
    # code 6 is sink1 and sink2; reading the bits the other way round gives 3
    table = TABLE.replace("160,1,6,1", "160,1,3,1")
    assert measure(*write_case(tmp_path, table=table))["decoder_errors"] == 1


GARBLED = {
    "empty table": "time_us,bulk_off,sink,pgood\n",
    "no header": "10,0,0,0\n",
    "wrong header": "time,bulk_off,sink,pgood\n10,0,0,0\n",
    "outside the run": TABLE + "250,1,6,1\n",
    "sink out of range": TABLE + "170,1,8,1\n",
    "bulk_off out of range": TABLE + "170,2,6,1\n",
    "missing field": TABLE + "170,1,6\n",
    "word": TABLE + "170,1,six,1\n",
    "fraction": TABLE + "170,1,6.0,1\n",
    "empty file": "",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_table_fails(tmp_path, name):
    with pytest.raises(ValueError):
        measure(*write_case(tmp_path, table=GARBLED[name]))


def test_read_checkpoints(tmp_path):
    path = tmp_path / "checkpoints.csv"
    path.write_text(TABLE)
    time, bulk_off, sink, pgood = read_checkpoints(path)
    assert time[3] == pytest.approx(100.05e-6)
    assert list(sink) == [0, 0, 0, 5, 3, 6]
    assert list(bulk_off) == [0, 0, 1, 1, 1, 1] and list(pgood) == [0, 1, 1, 1, 1, 1]


def test_missing_vector_fails(tmp_path):
    data_path, table_path = write_case(tmp_path)
    vectors = waveforms()
    del vectors["nbias"]
    write_wrdata(data_path, "time", TIME, vectors)
    with pytest.raises(ValueError, match="nbias"):
        measure(data_path, table_path)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ferrule.system", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_cli(tmp_path):
    data_path, table_path = write_case(tmp_path)
    result = run_cli(data_path, table_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "vout_error_pct = 1",
        "pgood_errors = 0",
        "decoder_errors = 0",
        "nbias_min_v = 0.2",
        "isupply_max_ma = 10.5",
    ]

    result = run_cli(data_path, tmp_path / "absent.csv")
    assert result.returncode != 0 and "absent.csv" in result.stderr and result.stdout == ""
    result = run_cli(data_path)
    assert result.returncode != 0 and "usage" in result.stderr
