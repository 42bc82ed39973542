import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.loadstep import summary, with_worst
from ferrule.wrdata import write_wrdata

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "loadstep"
TIME = np.linspace(0, 400e-6, 8001)

LIGHT = 1.507
LOADED = 1.5005
WELL = 0.0636


def piecewise(points):
    """Linear segments through (us, value) points, flat after the last one."""
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-6, values)


def stimulus(edges=((50, 51), (150, 151))):
    # 0.1 to 10 mA and back, one 1 us edge each way
    points = [(0, 0.1e-3)]
    for rise, (start, end) in zip((True, False), edges):
        points += [(start, 0.1e-3 if rise else 10e-3), (end, 10e-3 if rise else 0.1e-3)]
    return piecewise(points)


def first_order(dip=3e-3, dip_tau=2e-6, bump=5e-3, bump_tau=8e-6):
    """vout jumps below its loaded level at the step up and above its light level at the step down."""
    up = (TIME >= 50e-6) & (TIME < 150e-6)
    down = TIME >= 150e-6
    vout = np.full(len(TIME), LIGHT)
    vout[up] = LOADED - dip * np.exp(-(TIME[up] - 50e-6) / dip_tau)
    vout[down] = LIGHT + bump * np.exp(-(TIME[down] - 150e-6) / bump_tau)
    return vout


def ringing():
    return piecewise([
        (0, LIGHT), (50, LIGHT), (51, LOADED - 3e-3), (53, LOADED + 2e-3), (55, LOADED),
        (150, LOADED), (150.5, LOADED - 0.5e-3), (151.5, LIGHT + 4e-3), (153.5, LIGHT - 2e-3), (160, LIGHT),
    ])


def run(vout, step=None, bulk=None):
    vin = np.full(len(TIME), 1.8)
    step = stimulus() if step is None else step
    bulk = vin - WELL if bulk is None else bulk
    return summary(TIME, step, vin, vout, bulk)


def test_first_order_dip_and_bump():
    figures = run(first_order())
    # the dip starts 6.5 mV of load regulation below the light level
    assert figures["undershoot_up_mv"] == pytest.approx(9.5, abs=1e-6)
    assert figures["overshoot_up_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["settle_up_us"] == pytest.approx(2 * np.log(3), abs=0.005)
    assert figures["undershoot_down_mv"] == 0
    assert figures["overshoot_down_mv"] == pytest.approx(5, abs=1e-6)
    assert figures["settle_down_us"] == pytest.approx(8 * np.log(5), abs=0.005)
    assert figures["forward_bias_v"] == pytest.approx(WELL, abs=1e-12)


def test_settling_scales_with_time_constant():
    figures = run(first_order(dip=8e-3, dip_tau=4e-6, bump=2e-3, bump_tau=1e-6))
    assert figures["settle_up_us"] == pytest.approx(4 * np.log(8), abs=0.005)
    assert figures["settle_down_us"] == pytest.approx(np.log(2), abs=0.005)
    assert figures["undershoot_up_mv"] == pytest.approx(14.5, abs=1e-6)


def test_ringing_after_both_steps():
    figures = run(ringing())
    # overshoot after the step up is the ring above the loaded level, not the 6.5 mV it starts above it
    assert figures["undershoot_up_mv"] == pytest.approx(9.5, abs=1e-9)
    assert figures["overshoot_up_mv"] == pytest.approx(2, abs=1e-9)
    assert figures["settle_up_us"] == pytest.approx(4, abs=1e-6)
    assert figures["undershoot_down_mv"] == pytest.approx(0.5, abs=1e-9)
    assert figures["overshoot_down_mv"] == pytest.approx(4, abs=1e-9)
    assert figures["settle_down_us"] == pytest.approx(6.75, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(9.5, abs=1e-9)
    assert figures["overshoot_mv"] == pytest.approx(4, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(6.75, abs=1e-6)


def test_settling_counts_from_the_start_of_the_edge():
    # the same response 0.5 us later, behind a 2 us edge that starts at the same time
    late = piecewise([(0, LIGHT), (50.5, LIGHT), (51.5, LOADED - 3e-3), (53.5, LOADED + 2e-3), (55.5, LOADED)])
    figures = run(np.where(TIME < 100e-6, late, ringing()), stimulus(((50, 52), (150, 151))))
    assert figures["settle_up_us"] == pytest.approx(4.5, abs=1e-6)


def test_step_inside_band_settles_at_once():
    vout = piecewise([(0, LIGHT), (50, LIGHT), (51, LIGHT - 0.4e-3), (150, LIGHT - 0.4e-3), (151, LIGHT)])
    figures = run(vout)
    assert figures["settle_up_us"] == 0 and figures["settle_down_us"] == 0
    assert figures["undershoot_up_mv"] == pytest.approx(0.4, abs=1e-9)


def test_forward_bias_follows_the_well():
    vin = np.full(len(TIME), 1.8)
    # the well falls 12 mV further below vin for 1 us after the step up
    bulk = vin - WELL - 12e-3 * ((TIME > 50e-6) & (TIME < 51e-6))
    assert run(first_order(), bulk=bulk)["forward_bias_v"] == pytest.approx(WELL + 12e-3, abs=1e-12)
    # a well above vin is reverse bias, printed as it is
    assert run(first_order(), bulk=vin + 0.2)["forward_bias_v"] == pytest.approx(-0.2, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_both_steps(order):
    steps = [{"undershoot_mv": 7.0, "overshoot_mv": 0.5, "settle_us": 3.0},
             {"undershoot_mv": 2.0, "overshoot_mv": 1.5, "settle_us": 9.0}]
    up, down = (steps[i] for i in order)
    figures = with_worst(up, down)
    assert figures["undershoot_up_mv"] == up["undershoot_mv"]
    assert figures["settle_down_us"] == down["settle_us"]
    assert (figures["undershoot_mv"], figures["overshoot_mv"], figures["settle_us"]) == (7.0, 1.5, 9.0)


def still_moving():
    return np.where(TIME < 150e-6, first_order(), piecewise([(0, LOADED), (150, LOADED), (400, LIGHT + 10e-3)]))


BROKEN = {
    "no step": (first_order(), np.full(len(TIME), 1e-3), "never steps"),
    "no step back": (first_order(), piecewise([(0, 0.1e-3), (50, 0.1e-3), (51, 10e-3)]), "1 edges"),
    "down first": (first_order(), 10.1e-3 - stimulus(), "steps down first"),
    "two steps up": (first_order(), np.maximum(stimulus(), stimulus(((250, 251), (400, 401)))), "3 edges"),
    "never settles": (still_moving(), None, "not settled"),
    "unsettled start": (first_order() + piecewise([(0, -5e-3), (50, 0)]), None, "before the step up, not settled"),
    "step too soon": (first_order(), stimulus(((5, 6), (150, 151))), "less than 10 us before the step up"),
    "steps too close": (first_order(), stimulus(((50, 51), (60, 61))), "only 10 us after the step up"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_bad_runs_fail(name):
    vout, step, message = BROKEN[name]
    with pytest.raises(ValueError, match=message):
        run(vout, step)


def test_time_must_rise():
    vin = np.full(len(TIME), 1.8)
    with pytest.raises(ValueError, match="rising"):
        summary(TIME[::-1], stimulus(), vin, first_order(), vin - WELL)


def run_cli(path):
    return subprocess.run(
        [sys.executable, "-m", "ferrule.loadstep", str(path)], cwd=ROOT, capture_output=True, text=True
    )


def write_case(path, **replaced):
    vin = np.full(len(TIME), 1.8)
    vectors = {"step": stimulus(), "v(vin)": vin, "v(vout)": ringing(), "v(xdut.bulk)": vin - WELL}
    vectors.update(replaced)
    write_wrdata(path, "time", TIME, vectors)


def test_cli_prints_figures(tmp_path):
    path = tmp_path / "load_step.dat"
    write_case(path)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == [
        "undershoot_up_mv", "overshoot_up_mv", "settle_up_us",
        "undershoot_down_mv", "overshoot_down_mv", "settle_down_us",
        "undershoot_mv", "overshoot_mv", "settle_us", "forward_bias_v",
    ]
    assert float(figures["overshoot_up_mv"]) == pytest.approx(2, abs=1e-4)
    assert float(figures["settle_down_us"]) == pytest.approx(6.75, abs=1e-4)


def test_cli_fails_on_bad_input(tmp_path):
    result = run_cli(tmp_path / "load_step.dat")
    assert result.returncode != 0 and "no such file" in result.stderr

    path = tmp_path / "load_step.dat"
    write_case(path)
    path.write_text(path.read_text().replace("v(xdut.bulk)", "v(bulk)      "))
    result = run_cli(path)
    assert result.returncode != 0 and "no vector 'xdut.bulk'" in result.stderr

    write_case(path, step=np.full(len(TIME), 1e-3))
    result = run_cli(path)
    assert result.returncode != 0 and "never steps" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("case, message", [("truncated.dat", "columns"), ("no_header.dat", "no header")])
def test_cli_fails_on_garbled_file(case, message):
    result = run_cli(CASES / case)
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""
