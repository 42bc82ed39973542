import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.line import CODES, LOADS, measure, one_case, summary
from ferrule.wrdata import write_wrdata

ROOT = Path(__file__).parents[1]
TIME = np.arange(0, 220.05, 0.1) * 1e-6
TAU = 5e-6


def supply(first=1.95, second=1.75):
    # first level, a 1 us edge at 20 us, second level, a 1 us edge back at 120 us
    return np.interp(TIME, np.array([0, 20, 21, 120, 121, 220]) * 1e-6,
                     [first, first, second, second, first, first])


def decay(start, amplitude):
    after = TIME >= start
    return np.where(after, amplitude * np.exp(-(TIME - start) / TAU), 0.0)


def case(dip=4e-3, bump=2e-3, offset=0.06, first=1.95, second=1.75):
    vin = supply(first, second)
    # vout dips at the end of the first edge and bumps at the end of the second
    vout = 1.5 - decay(21e-6, dip) + decay(121e-6, bump)
    return vin, vout, vin - offset


def test_known_decays():
    figures = one_case(TIME, *case())
    # 4 mV falls to the 1 mV band tau ln 4 after the edge's end, 0.5 us after its middle
    assert figures["settle_us"] == pytest.approx(0.5 + TAU * np.log(4) * 1e6, abs=0.02)
    assert figures["excursion_mv"] == pytest.approx(4, abs=0.01)
    assert figures["forward_bias_v"] == pytest.approx(0.06, abs=1e-9)


def test_larger_move_after_second_edge():
    figures = one_case(TIME, *case(dip=2e-3, bump=8e-3))
    assert figures["settle_us"] == pytest.approx(0.5 + TAU * np.log(8) * 1e6, abs=0.02)
    assert figures["excursion_mv"] == pytest.approx(8, abs=0.01)


def test_step_up_first():
    figures = one_case(TIME, *case(first=1.75, second=1.95))
    assert figures["settle_us"] == pytest.approx(0.5 + TAU * np.log(4) * 1e6, abs=0.02)


def test_output_moving_with_the_next_edge_is_not_a_tail():
    vin, vout, bulk = case()
    # vout follows the rising supply from the edge's start, 3 mV by its middle
    vout = vout + np.interp(TIME, np.array([120, 120.5, 121, 220]) * 1e-6, [0, 3e-3, 3e-3, 3e-3])
    figures = one_case(TIME, vin, vout, bulk)
    assert figures["settle_us"] == pytest.approx(0.5 + TAU * np.log(4) * 1e6, abs=0.02)


def test_move_inside_band_settles_at_once():
    figures = one_case(TIME, *case(dip=0.5e-3, bump=0.8e-3))
    assert figures["settle_us"] == 0
    assert figures["excursion_mv"] == pytest.approx(0.8, abs=0.01)


def test_forward_bias_follows_the_well():
    vin, vout, bulk = case()
    # the well lags the falling supply by 0.1 V for a while
    bulk = bulk - 0.1 * ((TIME > 21e-6) & (TIME < 30e-6))
    assert one_case(TIME, vin, vout, bulk)["forward_bias_v"] == pytest.approx(0.16, abs=1e-9)
    # a well above the supply is reverse bias, printed as it is
    assert one_case(TIME, vin, vout, vin + 0.2)["forward_bias_v"] == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_cases(order):
    cases = [{"forward_bias_v": 0.1, "excursion_mv": 5.0, "settle_us": 3.0},
             {"forward_bias_v": 0.2, "excursion_mv": 2.0, "settle_us": 9.0}]
    figures = summary([cases[i] for i in order])
    assert figures == {"forward_bias_v": 0.2, "excursion_mv": 5.0, "settle_us": 9.0}


BROKEN = {
    "no step": (lambda: (np.full(len(TIME), 1.8), 1.5 + 0 * TIME, np.full(len(TIME), 1.74)), "no supply step"),
    "never settles": (lambda: (supply(), 1.5 + 2e-3 * np.sin(2 * np.pi * TIME / 7e-6), supply() - 0.06),
                      "still moves"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_bad_runs_fail(name):
    make, message = BROKEN[name]
    with pytest.raises(ValueError, match=message):
        one_case(TIME, *make())


def write_cases(folder, skip=None):
    vin, vout, bulk = case()
    for code in CODES:
        for load in LOADS:
            if (code, load) != skip:
                write_wrdata(folder / f"line_{code}_{load}.dat", "time", TIME,
                             {"v(vin)": vin, "v(vout)": vout, "v(xdut.bulk)": bulk})


def run_cli(folder):
    return subprocess.run(
        [sys.executable, "-m", "ferrule.line", str(folder)], cwd=ROOT, capture_output=True, text=True
    )


def test_cli_prints_figures(tmp_path):
    write_cases(tmp_path)
    assert measure(tmp_path)["excursion_mv"] == pytest.approx(4, abs=0.01)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["forward_bias_v", "excursion_mv", "settle_us"]


def test_cli_fails_on_missing_or_garbled_case(tmp_path):
    write_cases(tmp_path, skip=("k3", "light"))
    result = run_cli(tmp_path)
    assert result.returncode != 0 and "line_k3_light.dat: no such file" in result.stderr

    write_cases(tmp_path)
    path = tmp_path / "line_k1_full.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0 and "not a number" in result.stderr and result.stdout == ""
