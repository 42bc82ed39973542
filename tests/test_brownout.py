import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.brownout import brownout, powerdown
from ferrule.wrdata import write_wrdata

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "brownout"
TIME = np.linspace(0, 400e-6, 40001)
SUPPLY = 1.8


def piecewise(points):
    """Linear segments through (us, value) points, flat after the last one."""
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-6, values)


def dip():
    return piecewise([(0, SUPPLY), (20, SUPPLY), (22, 1.2), (122, 1.2), (124, SUPPLY)])


def recovering():
    """vout held at 1.5 V through the dip, up to 1.56 V 10 us after vin returns, then back to 1.5 V."""
    return piecewise([(0, 1.5), (122, 1.5), (132, 1.56), (182, 1.5)])


def dip_run(vout=None, bulk=None, pgood=None, ireverse=None):
    vin = dip()
    vout = recovering() if vout is None else vout
    bulk = np.maximum(vin, vout) - 0.05 if bulk is None else bulk
    pgood = piecewise([(0, SUPPLY), (23, SUPPLY), (23.5, 0), (150, 0), (150.5, SUPPLY)]) if pgood is None else pgood
    if ireverse is None:
        # a 6 mA spike as vout passes vin at 21 us, then 0.2 mA back through the dip, then the supply current
        ireverse = piecewise([(0, -0.01), (21, -0.01), (21.5, 6e-3), (22, 0.2e-3), (122, 0.2e-3), (123, -0.03),
                              (200, -0.01)])
    return brownout(TIME, vin, vout, bulk, pgood, ireverse)


def test_brownout_known_figures():
    figures = dip_run()
    assert figures["reverse_peak_ma"] == pytest.approx(6.0, rel=1e-3)
    # mean from 10 us after the crossing (vin passes 1.5 V at 21 us) to 122 us
    assert figures["reverse_mean_ma"] == pytest.approx(0.2, rel=1e-3)
    assert figures["drain_bias_v"] == pytest.approx(0.05, abs=1e-6)
    # the dip starts once vin is 1% of its 0.6 V swing down, at 20.02 us, and pgood is under
    # 0.36 V at 23.4 us
    assert figures["pgood_fall_us"] == pytest.approx(3.38, abs=0.02)
    assert figures["pgood_dip_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(4.0, rel=1e-3)
    # vout is back under 1.53 V, the 2% band, 35 us after vin starts to return at 122 us
    assert figures["settle_us"] == pytest.approx(35.0, abs=0.05)
    assert figures["recovery_peak_ma"] == pytest.approx(30.0, rel=1e-3)
    # pgood passes 1.44 V at 150.4 us
    assert figures["pgood_back_us"] == pytest.approx(28.4, abs=0.05)


def test_worst_forward_bias_in_both_orders():
    vin, vout = dip(), recovering()
    base = np.maximum(vin, vout) - 0.05
    early = np.where((TIME > 30e-6) & (TIME < 31e-6), vout - 0.10, base)
    both = np.where((TIME > 60e-6) & (TIME < 61e-6), vout - 0.20, early)
    assert dip_run(bulk=both)["drain_bias_v"] == pytest.approx(0.20, abs=1e-6)
    other = np.where((TIME > 30e-6) & (TIME < 31e-6), vout - 0.20, base)
    other = np.where((TIME > 60e-6) & (TIME < 61e-6), vout - 0.10, other)
    assert dip_run(bulk=other)["drain_bias_v"] == pytest.approx(0.20, abs=1e-6)
    # a well below vin shows as source bias, not drain bias
    low = np.where((TIME > 5e-6) & (TIME < 6e-6), vin - 0.15, base)
    figures = dip_run(bulk=low)
    assert figures["source_bias_v"] == pytest.approx(0.15, abs=1e-6)


def sagging():
    """vout down to 1.2 V through the dip, back at 1.5 V 38 us after vin returns; under 1.35 V until 141 us."""
    return piecewise([(0, 1.5), (22, 1.5), (122, 1.2), (160, 1.5)])


def glitches(first, second):
    """pgood low through the dip with two short pulses while vout recovers, and a third once it is in its window."""
    pgood = piecewise([(0, SUPPLY), (23, SUPPLY), (23.5, 0), (150, 0), (150.5, SUPPLY)])
    for at, level in ((130, first), (140, second), (148, SUPPLY)):
        pgood = np.maximum(pgood, piecewise([(0, 0), (at - 0.5, 0), (at, level), (at + 0.5, 0)]))
    return pgood


def test_pgood_early_worst_in_both_orders():
    bulk = np.maximum(dip(), sagging()) - 0.05
    assert dip_run(vout=sagging(), bulk=bulk, pgood=glitches(1.0, 0.5))["pgood_early_v"] == pytest.approx(1.0)
    assert dip_run(vout=sagging(), bulk=bulk, pgood=glitches(0.5, 1.0))["pgood_early_v"] == pytest.approx(1.0)
    # low through the recovery but for the pulse at 148 us, which comes once vout is back over 90%
    assert dip_run(vout=sagging(), bulk=bulk, pgood=glitches(0, 0))["pgood_early_v"] == pytest.approx(0.0, abs=1e-9)


def test_pgood_early_absent_while_vout_stays_in_its_window():
    assert "pgood_early_v" not in dip_run()


def test_reverse_current_sign():
    # current drawn from the supply is negative and must not count as reverse current
    drawn = piecewise([(0, -0.01), (200, -0.01)])
    figures = dip_run(ireverse=drawn)
    assert figures["reverse_peak_ma"] == 0.0
    assert figures["reverse_mean_ma"] == 0.0
    assert figures["recovery_peak_ma"] == pytest.approx(10.0, rel=1e-3)


def test_pgood_that_never_falls_fails():
    with pytest.raises(ValueError, match="pgood never goes low"):
        dip_run(pgood=np.full(len(TIME), SUPPLY))


def test_pgood_that_stays_low_fails():
    with pytest.raises(ValueError, match="pgood is not high"):
        dip_run(pgood=piecewise([(0, SUPPLY), (23, SUPPLY), (23.5, 0)]))


def test_vout_that_never_passes_vin_fails():
    with pytest.raises(ValueError, match="vout never passes vin"):
        dip_run(vout=np.full(len(TIME), 1.0))


def test_power_down():
    vin = piecewise([(0, SUPPLY), (20, SUPPLY), (30, 0)])
    vout = piecewise([(0, 1.5), (400, 1.1)])
    bulk = np.maximum(vin, vout) - 0.02
    pgood = piecewise([(0, SUPPLY), (23, SUPPLY), (24, 0)])
    ireverse = piecewise([(0, -0.01), (21.5, -0.01), (22, 2e-3), (23, 0.05e-3), (400, 0.05e-3)])
    figures = powerdown(TIME, vin, vout, bulk, pgood, ireverse)
    assert figures["reverse_peak_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["reverse_mean_ma"] == pytest.approx(0.05, rel=1e-3)
    assert figures["drain_bias_v"] == pytest.approx(0.02, abs=1e-6)
    # vin (falling 0.18 V/us) passes vout (falling 1 mV/us) at 21.79 us, and pgood is under 0.36 V at 23.8 us
    crossing = (SUPPLY + 0.18 * 20 - 1.5) / (0.18 - 0.001)
    assert figures["pgood_fall_us"] == pytest.approx(23.8 - crossing, abs=0.02)
    assert figures["pgood_late_v"] == pytest.approx(0.0, abs=1e-9)


def test_kinds_are_not_swapped():
    vin = piecewise([(0, SUPPLY), (20, SUPPLY), (30, 0)])
    vout = piecewise([(0, 1.5), (400, 1.1)])
    pgood = piecewise([(0, SUPPLY), (23, SUPPLY), (24, 0)])
    zeros = np.zeros(len(TIME))
    with pytest.raises(ValueError, match="power-down"):
        brownout(TIME, vin, vout, vout, pgood, zeros)
    with pytest.raises(ValueError, match="brown-out"):
        powerdown(TIME, dip(), recovering(), recovering(), pgood, zeros)


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "ferrule.brownout", *arguments], capture_output=True, text=True,
                          cwd=ROOT)


def test_command_on_a_written_run(tmp_path):
    path = tmp_path / "brownout.dat"
    vin, vout = dip(), recovering()
    write_wrdata(path, "time", TIME, {
        "v(vin)": vin, "v(vout)": vout, "v(xdut.bulk)": np.maximum(vin, vout) - 0.05,
        "v(pgood)": piecewise([(0, SUPPLY), (23, SUPPLY), (23.5, 0), (150, 0), (150.5, SUPPLY)]),
        "ireverse": piecewise([(0, -0.01), (21, -0.01), (21.5, 6e-3), (22, 0.2e-3), (122, 0.2e-3), (123, -0.03),
                               (200, -0.01)]),
    })
    result = run_module("brownout", str(path))
    assert result.returncode == 0, result.stderr
    assert "reverse_mean_ma = 0.19" in result.stdout


def test_missing_vector_fails():
    result = run_module("brownout", str(CASES / "no_pgood.dat"))
    assert result.returncode == 1
    assert "no vector 'pgood'" in result.stderr


def test_garbled_file_fails():
    result = run_module("powerdown", str(CASES / "garbled.dat"))
    assert result.returncode == 1


def test_unknown_kind_fails(tmp_path):
    result = run_module("crank", str(tmp_path / "none.dat"))
    assert result.returncode == 1
    assert "unknown run" in result.stderr
