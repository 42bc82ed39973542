import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.startup import measure, summary
from ferrule.wrdata import write_wrdata

ROOT = Path(__file__).parents[1]
TIME = np.arange(0, 400.5, 1.0) * 1e-6


def piecewise(points):
    """Linear segments through (us, V) points, flat after the last one."""
    times, volts = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-6, volts)


def test_overshoot_settles_from_above():
    # 1.53 V is reached at 10 + 21 * 0.07 / 0.1 = 24.7 us, between two samples
    vout = piecewise([(0, 0), (10, 1.6), (31, 1.5)])
    figures = summary(TIME, vout)
    assert figures["settle_us"] == pytest.approx(24.7, abs=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(100 / 15, abs=1e-6)


def test_undershoot_settles_from_below():
    # last exit is the lower edge, 1.47 V on the way up from 1.44 V, at 40.5 us
    vout = piecewise([(0, 0), (10, 1.6), (30, 1.44), (51, 1.5)])
    figures = summary(TIME, vout)
    assert figures["settle_us"] == pytest.approx(40.5, abs=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(100 / 15, abs=1e-6)


def test_monotonic_rise_has_no_overshoot():
    vout = piecewise([(0, 0), (50, 1.5)])
    figures = summary(TIME, vout)
    assert figures["settle_us"] == pytest.approx(49, abs=1e-6)
    assert figures["overshoot_pct"] == 0


def test_second_order_overshoot():
    damping, natural = 0.5, 2 * np.pi * 50e3
    time = np.linspace(0, 400e-6, 40001)
    damped = natural * np.sqrt(1 - damping**2)
    envelope = np.exp(-damping * natural * time)
    ringing = np.cos(damped * time) + damping / np.sqrt(1 - damping**2) * np.sin(damped * time)
    vout = 1.5 * (1 - envelope * ringing)
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))
    assert expected == pytest.approx(16.30, abs=0.01)
    assert summary(time, vout)["overshoot_pct"] == pytest.approx(expected, abs=0.01)


BROKEN = {
    "still moving": ([(0, 0), (400, 1.5)], "not settled"),
    "never started": ([(0, 0), (10, 0.3)], "never started"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_bad_runs_fail(name):
    points, message = BROKEN[name]
    vout = piecewise(points)
    with pytest.raises(ValueError, match=message):
        summary(TIME, vout)


def test_tail_ripple_limit():
    # 10 mV peak to peak is 0.67% of 1.5 V and passes, 20 mV is 1.33% and fails
    ripple = np.sin(2 * np.pi * 50e3 * TIME) * (TIME > 100e-6)
    rise = piecewise([(0, 0), (50, 1.5)])
    assert summary(TIME, rise + 0.005 * ripple)["overshoot_pct"] == pytest.approx(0.5 / 1.5, abs=0.01)
    with pytest.raises(ValueError, match="not settled"):
        summary(TIME, rise + 0.010 * ripple)


def test_short_run_fails():
    time = TIME[:15]
    with pytest.raises(ValueError, match="shorter"):
        summary(time, np.full(len(time), 1.5))


def run_cli(path):
    return subprocess.run(
        [sys.executable, "-m", "ferrule.startup", str(path)], cwd=ROOT, capture_output=True, text=True
    )


def test_cli_prints_figures(tmp_path):
    path = tmp_path / "startup.dat"
    write_wrdata(path, "time", TIME, {"vout": piecewise([(0, 0), (10, 1.6), (31, 1.5)])})
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_us", "overshoot_pct"]
    assert float(figures["settle_us"]) == pytest.approx(24.7, abs=1e-3)


def test_cli_fails_on_bad_input(tmp_path):
    result = run_cli(tmp_path / "startup.dat")
    assert result.returncode != 0 and "no such file" in result.stderr

    path = tmp_path / "startup.dat"
    write_wrdata(path, "time", TIME, {"vbulk": np.ones(len(TIME))})
    result = run_cli(path)
    assert result.returncode != 0 and "no vector 'vout'" in result.stderr

    write_wrdata(path, "time", TIME, {"vout": piecewise([(0, 0), (10, 1.5)])})
    path.write_text(path.read_text().replace(" 1.50000000e+00 \n", " nan \n", 1))
    result = run_cli(path)
    assert result.returncode != 0 and "non-finite" in result.stderr and result.stdout == ""
