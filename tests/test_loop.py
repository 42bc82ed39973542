import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ferrule.loop import measure, middlebrook, phase_margin_deg, unity_gain_hz
from ferrule.wrdata import read_wrdata, write_wrdata

ROOT = Path(__file__).parents[1]
CASES_DIR = Path(__file__).parent / "cases"
FREQ = np.logspace(0, 8, 801)


def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def closed_form(gain, pole1, pole2):
    """Crossover (Hz) and phase margin (deg) of the two-pole loop."""
    # (1 + u/p1^2)(1 + u/p2^2) = gain^2 with u = f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2))
    return crossover, margin


def injections(T, ratio):
    """Return ratios seen by the two injections when Zs/Zl = ratio at the break."""
    tv = T * (1 + ratio) + ratio
    ti = T * (1 + 1 / ratio) + 1 / ratio
    return tv, ti


RATIOS = {
    "equal": np.ones(len(FREQ)),
    "low source impedance": 0.05 * (1 + 1j * FREQ / 1e5),
}


@pytest.mark.parametrize("ratio", RATIOS.values(), ids=RATIOS.keys())
def test_middlebrook_recovers_loop(ratio):
    T = two_pole(FREQ, 1000, 100, 100e3)
    assert np.allclose(middlebrook(*injections(T, ratio)), T, rtol=1e-9, atol=0)


def test_equal_injections():
    T = two_pole(FREQ, 1000, 100, 100e3)
    assert np.allclose(middlebrook(2 * T + 1, 2 * T + 1), T, rtol=1e-12)


@pytest.mark.parametrize("pole2, expected_margin", [(100e3, 51.90), (30e3, 30.66), (1e6, 84.37)])
def test_two_pole_margin(pole2, expected_margin):
    crossover, margin = closed_form(1000, 100, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.01)

    T = two_pole(FREQ, 1000, 100, pole2)
    assert phase_margin_deg(FREQ, T) == pytest.approx(margin, abs=0.1)
    assert unity_gain_hz(FREQ, T) == pytest.approx(crossover, rel=0.005)


def test_ngspice_double_injection():
    data = read_wrdata(CASES_DIR / "middlebrook.dat")
    freq, T = data["frequency"], middlebrook(data["tv"], data["ti"])

    # component values of middlebrook.cir, with the 10k load dividing the 1k source
    gain = 1000 * 10 / 11
    pole1 = 1 / (2 * np.pi * 1e3 * 1.59155e-6)
    pole2 = 1 / (2 * np.pi * (1e3 * 10e3 / 11e3) * 1.75070e-9)
    assert np.allclose(T, two_pole(freq, gain, pole1, pole2), rtol=1e-5, atol=0)

    crossover, margin = closed_form(gain, pole1, pole2)
    assert phase_margin_deg(freq, T) == pytest.approx(margin, abs=0.1)
    assert unity_gain_hz(freq, T) == pytest.approx(crossover, rel=0.005)
    # tv alone reads about 96 degrees
    assert phase_margin_deg(freq, data["tv"]) > margin + 30


def test_sign_slip_fails():
    T = two_pole(FREQ, 1000, 100, 100e3)
    with pytest.raises(ValueError, match="not positive"):
        phase_margin_deg(FREQ, -T)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="starts"):
        phase_margin_deg(FREQ, two_pole(FREQ, 0.5, 100, 100e3))
    short = FREQ[FREQ < 1e3]
    with pytest.raises(ValueError, match="never falls"):
        phase_margin_deg(short, two_pole(short, 1000, 100, 100e3))


def write_loop(path, pole2, ratio=0.2):
    tv, ti = injections(two_pole(FREQ, 1000, 100, pole2), ratio)
    write_wrdata(path, "frequency", FREQ, {"tv": tv, "ti": ti})


def write_folder(folder, poles):
    for case, pole2 in poles.items():
        write_loop(folder / f"loop_{case}.dat", pole2)


POLES = {"k0": 100e3, "k1": 100e3, "k2": 1e6, "k3": 1e6, "off": 1e6}


@pytest.mark.parametrize("weakest", ["k0", "off", "k3_10ma"])
def test_worst_case_is_picked(tmp_path, weakest):
    poles = {**POLES, weakest: 30e3}
    write_folder(tmp_path, poles)
    figures = measure(tmp_path)

    assert figures["phase_margin_deg"] == pytest.approx(closed_form(1000, 100, 30e3)[1], abs=0.1)
    assert figures[f"phase_margin_{weakest}_deg"] == figures["phase_margin_deg"]
    for case, pole2 in poles.items():
        crossover, margin = closed_form(1000, 100, pole2)
        assert figures[f"phase_margin_{case}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures[f"crossover_{case}_khz"] == pytest.approx(crossover / 1e3, rel=0.005)


def test_missing_case_fails(tmp_path):
    write_folder(tmp_path, {case: pole2 for case, pole2 in POLES.items() if case != "k2"})
    with pytest.raises(FileNotFoundError, match="k2"):
        measure(tmp_path)


def test_unknown_case_fails(tmp_path):
    write_folder(tmp_path, {**POLES, "k4": 1e6})
    with pytest.raises(ValueError, match="loop_k4"):
        measure(tmp_path)


def run_cli(folder):
    return subprocess.run(
        [sys.executable, "-m", "ferrule.loop", str(folder)], cwd=ROOT, capture_output=True, text=True
    )


def test_cli_prints_figures(tmp_path):
    write_folder(tmp_path, POLES)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 11
    assert float(figures["phase_margin_deg"]) == pytest.approx(closed_form(1000, 100, 100e3)[1], abs=0.1)


def test_cli_fails_without_files(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0 and "no loop" in result.stderr and result.stdout == ""


def test_cli_fails_on_garbled_file(tmp_path):
    write_folder(tmp_path, POLES)
    path = tmp_path / "loop_k1.dat"
    path.write_text(path.read_text().replace("e+00", "e+0o", 1))
    result = run_cli(tmp_path)
    assert result.returncode != 0 and "loop_k1.dat" in result.stderr
