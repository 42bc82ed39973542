import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.psr import CASES, CODES, ESR_ENDS, gain_over_optimum, measure, psr_db, value_at
from ferrule.wrdata import read_wrdata, write_wrdata

ROOT = Path(__file__).parents[1]
CASES_DIR = Path(__file__).parent / "cases"
FREQ = np.logspace(3, 7, 201)
POLE = 100e3

# level of each sweep below the pole, in dB
LEVELS = {
    ("k0", "lo"): -40, ("k0", "hi"): -38,
    ("k1", "lo"): -45, ("k1", "hi"): -47,
    ("k2", "lo"): -50, ("k2", "hi"): -44,
    ("k3", "lo"): -30, ("k3", "hi"): -31,
    ("off", "lo"): -36, ("off", "hi"): -34,
}


def rolloff_db(f):
    return -10 * np.log10(1 + (f / POLE) ** 2)


def write_folder(folder, levels):
    for (case, esr), level in levels.items():
        vout = 10 ** (level / 20) / (1 + 1j * FREQ / POLE)
        write_wrdata(folder / f"psr_{case}_{esr}.dat", "frequency", FREQ, {"vout": vout})


def test_value_at_power_law():
    # a -20 dB/decade slope is a straight line in dB against log f, so even a coarse grid is exact
    freq = np.logspace(2, 8, 7)
    h = 1e3 / (1j * freq)
    assert value_at(freq, h, 200e3) == pytest.approx(60 - 20 * np.log10(200e3), abs=1e-9)
    assert value_at(freq, h, 1e6) == pytest.approx(-60, abs=1e-9)


def test_value_at_outside_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        value_at(FREQ, np.ones(len(FREQ)), 20e6)


def test_rc_from_ngspice():
    data = read_wrdata(CASES_DIR / "rc_ac.dat")
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    expected = -10 * np.log10(1 + (200e3 / corner) ** 2)
    assert psr_db(data["frequency"], data["v(out)"], 200e3) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize(
    "changes, best",
    [
        ({}, 1),
        ({("k2", "hi"): -46}, 2),
        ({("k0", "lo"): -49, ("k0", "hi"): -48}, 0),
        ({("k3", "lo"): -48, ("k3", "hi"): -52}, 3),
    ],
)
def test_best_code_and_worse_esr(tmp_path, changes, best):
    levels = {**LEVELS, **changes}
    write_folder(tmp_path, levels)
    figures = measure(tmp_path)

    code = f"k{best}"
    worse_level = max(levels[code, esr] for esr in ESR_ENDS)
    assert figures["best_code"] == best
    assert figures["psr_200k_db"] == pytest.approx(worse_level + rolloff_db(200e3), abs=0.02)
    assert figures["psr_1m_db"] == pytest.approx(worse_level + rolloff_db(1e6), abs=0.02)
    for case in CASES:
        worse = max(levels[case, esr] for esr in ESR_ENDS)
        assert figures[f"psr_200k_{case}_db"] == pytest.approx(worse + rolloff_db(200e3), abs=0.02)
    improvement = min(levels["off", esr] - levels[code, esr] for esr in ESR_ENDS)
    assert figures["improvement_200k_db"] == pytest.approx(improvement, abs=0.01)


def test_improvement_takes_the_smaller_esr_end(tmp_path):
    # k1 gains 9 dB at lo and 13 dB at hi, then 13 dB at lo and 8 dB at hi
    write_folder(tmp_path, LEVELS)
    assert measure(tmp_path)["improvement_200k_db"] == pytest.approx(9, abs=0.01)

    write_folder(tmp_path, {**LEVELS, ("off", "lo"): -32, ("off", "hi"): -39})
    assert measure(tmp_path)["improvement_200k_db"] == pytest.approx(8, abs=0.01)


def run_cli(folder):
    return subprocess.run(
        [sys.executable, "-m", "ferrule.psr", str(folder)], cwd=ROOT, capture_output=True, text=True
    )


def test_cli_prints_figures(tmp_path):
    write_folder(tmp_path, LEVELS)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == [
        "psr_200k_k0_db", "psr_200k_k1_db", "psr_200k_k2_db", "psr_200k_k3_db", "psr_200k_off_db",
        "psr_200k_db", "best_code", "improvement_200k_db", "psr_1m_db",
        "k0_over_opt", "k1_over_opt", "k2_over_opt", "k3_over_opt",
    ]
    assert figures["best_code"] == "1"
    assert float(figures["psr_200k_db"]) == pytest.approx(-45 + rolloff_db(200e3), abs=0.02)


def test_cli_fails_on_missing_file(tmp_path):
    write_folder(tmp_path, LEVELS)
    (tmp_path / "psr_k2_hi.dat").unlink()
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "psr_k2_hi.dat" in result.stderr and result.stdout == ""


def test_cli_fails_on_garbled_file(tmp_path):
    write_folder(tmp_path, LEVELS)
    path = tmp_path / "psr_off_lo.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:30]
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "psr_off_lo.dat:51" in result.stderr


def bulk_sweeps(ratios, phase_deg=2.0):
    """Sweeps of a loop whose output is off * (1 - k / k_opt), with k / k_opt given per case."""
    off = 0.02 / (1 + 1j * FREQ / POLE)
    sweeps = {}
    for (case, esr), ratio in ratios.items():
        sweeps[case, esr] = (FREQ, off * (1 - ratio * np.exp(1j * np.radians(phase_deg))))
        sweeps["off", esr] = (FREQ, off)
    return sweeps


@pytest.mark.parametrize("ratio", [0.5, 0.8, 1.25])
def test_gain_over_optimum_known_answer(ratio):
    sweeps = bulk_sweeps({("k1", "lo"): ratio})
    assert gain_over_optimum(sweeps["k1", "lo"], sweeps["off", "lo"], 200e3) == pytest.approx(ratio, rel=1e-3)


def test_gain_over_optimum_sign():
    # a well driven the wrong way adds to the ripple and reads negative
    off = 0.02 * np.ones(len(FREQ))
    assert gain_over_optimum((FREQ, 1.5 * off), (FREQ, off), 200e3) == pytest.approx(-0.5, rel=1e-6)
    assert gain_over_optimum((FREQ, 0.5 * off), (FREQ, off), 200e3) == pytest.approx(0.5, rel=1e-6)
    assert gain_over_optimum((FREQ, -0.5 * off), (FREQ, off), 200e3) == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize(
    "lo, hi, expected",
    [(0.8, 0.9, 0.8), (0.9, 0.8, 0.8), (1.2, 0.85, 1.2), (0.85, 1.2, 1.2), (0.95, -0.1, -0.1)],
)
def test_gain_over_optimum_takes_the_esr_end_farther_from_one(tmp_path, lo, hi, expected):
    ratios = {}
    for case in CODES:
        ratios[case, "lo"] = lo
        ratios[case, "hi"] = hi
    for (case, esr), (freq, vout) in bulk_sweeps(ratios).items():
        write_wrdata(tmp_path / f"psr_{case}_{esr}.dat", "frequency", freq, {"vout": vout})
    figures = measure(tmp_path)
    for index in range(len(CODES)):
        assert figures[f"k{index}_over_opt"] == pytest.approx(expected, rel=1e-3)


def test_gain_over_optimum_needs_matching_sweeps():
    sweeps = bulk_sweeps({("k0", "lo"): 0.9})
    freq, vout = sweeps["k0", "lo"]
    with pytest.raises(ValueError, match="different frequencies"):
        gain_over_optimum((freq[:-1], vout[:-1]), sweeps["off", "lo"], 200e3)
    with pytest.raises(ValueError, match="zero"):
        gain_over_optimum(sweeps["k0", "lo"], (freq, np.zeros(len(freq))), 200e3)
