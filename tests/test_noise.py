import numpy as np
import pytest

from ferrule.noise import BAND, WIDE, density_at, integrated, measure
from ferrule.psr import CASES, CODES, ESR_ENDS
from ferrule.wrdata import write_wrdata

FREQ = np.logspace(1, 6, 126)


def test_white_noise_integral():
    # 100 nV/rtHz from 10 Hz to 100 kHz is 100 nV x sqrt(99990 Hz)
    density = np.full_like(FREQ, 100e-9)
    assert integrated(FREQ, density, *BAND) == pytest.approx(100e-9 * np.sqrt(BAND[1] - BAND[0]), rel=1e-9)


def test_flicker_noise_integral():
    # 1 uV/rtHz at 1 Hz falling as 1/sqrt(f): the power is K ln(f2 / f1)
    density = 1e-6 / np.sqrt(FREQ)
    assert integrated(FREQ, density, *BAND) == pytest.approx(1e-6 * np.sqrt(np.log(1e4)), rel=1e-9)


def test_single_pole_on_a_coarse_grid():
    # white noise through one pole at 10 kHz: v^2 = S fp atan(f / fp) over the band
    freq = np.logspace(1, 6, 51)
    pole = 10e3
    density = 100e-9 / np.sqrt(1 + (freq / pole) ** 2)
    exact = 100e-9 * np.sqrt(pole * (np.arctan(BAND[1] / pole) - np.arctan(BAND[0] / pole)))
    assert integrated(freq, density, *BAND) == pytest.approx(exact, rel=0.01)


def test_band_edges_between_points():
    # the band's ends fall between sweep points and are interpolated
    freq = np.logspace(0.5, 5.5, 40)
    density = np.full_like(freq, 10e-9)
    assert integrated(freq, density, 20, 20e3) == pytest.approx(10e-9 * np.sqrt(20e3 - 20), rel=1e-9)


def test_density_at_power_law():
    density = 1e-6 / np.sqrt(FREQ)
    assert density_at(FREQ, density, 1e3) == pytest.approx(1e-6 / np.sqrt(1e3), rel=1e-9)
    assert density_at(FREQ, density, 100e3) == pytest.approx(1e-6 / np.sqrt(100e3), rel=1e-9)


@pytest.mark.parametrize("freq, density", [
    (np.array([10.0, 1e3]), np.array([1e-9, 0.0])),
    (np.array([1e3, 10.0]), np.array([1e-9, 1e-9])),
    (np.array([10.0]), np.array([1e-9])),
])
def test_bad_sweeps_fail(freq, density):
    with pytest.raises(ValueError):
        integrated(freq, density, 10, 100)


def test_band_outside_sweep_fails():
    with pytest.raises(ValueError):
        integrated(np.logspace(2, 6, 41), np.full(41, 1e-9), *BAND)


def write_folder(folder, psr_levels, noise_levels, band_scale=1.0, total_scale=1.0):
    freq = np.logspace(5, np.log10(4e5), 13)
    log = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for case in CASES:
        for esr in ESR_ENDS:
            vout = np.full(len(freq), 10 ** (psr_levels[case, esr] / 20), dtype=complex)
            write_wrdata(folder / f"psr_{case}_{esr}.dat", "frequency", freq, {"vout": vout})
        write_wrdata(folder / f"noise_{case}.dat", "frequency", FREQ,
                     {"onoise_spectrum": np.full_like(FREQ, noise_levels[case])})
        band = noise_levels[case] * np.sqrt(BAND[1] - BAND[0]) * band_scale
        log.append(f"ngspice_band_{case}_v = {band:.6e}")
        total = noise_levels[case] * np.sqrt(WIDE[1] - WIDE[0]) * total_scale
        log.append(f"ngspice_total_{case}_10_1meg_v = {total:.6e}")
    (folder / "run.log").write_text("\n".join(log) + "\n")


def levels(best):
    psr = {(case, esr): -40.0 for case in CASES for esr in ESR_ENDS}
    psr[best, "lo"] = -60.0
    psr[best, "hi"] = -58.0
    # a code better at one ESR end only is not the best
    other = next(code for code in CODES if code != best)
    psr[other, "lo"] = -70.0
    noise = {case: 100e-9 for case in CASES}
    noise[best] = 200e-9
    noise["off"] = 50e-9
    return psr, noise


@pytest.mark.parametrize("best", ["k1", "k3"])
def test_summary_takes_the_best_code(tmp_path, best):
    psr, noise = levels(best)
    write_folder(tmp_path, psr, noise)
    figures = measure(tmp_path)
    assert figures["best_code"] == CODES.index(best)
    assert figures["noise_1k_nv"] == pytest.approx(200, rel=1e-6)
    assert figures["noise_off_100k_nv"] == pytest.approx(50, rel=1e-6)
    assert figures["noise_uvrms"] == pytest.approx(200e-9 * np.sqrt(BAND[1] - BAND[0]) * 1e6, rel=1e-6)
    assert figures["noise_worst_code_uvrms"] == figures["noise_uvrms"]
    # white noise to 1 MHz
    assert figures["noise_1m_uvrms"] == pytest.approx(200e-9 * np.sqrt(1e6 - 10) * 1e6, rel=1e-6)


@pytest.mark.parametrize("scale", [0.98, 1.02, 0.5])
def test_ngspice_band_disagreement_fails(tmp_path, scale):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise, band_scale=scale)
    with pytest.raises(ValueError):
        measure(tmp_path)


@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_ngspice_wide_disagreement_fails(tmp_path, scale):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise, total_scale=scale)
    with pytest.raises(ValueError):
        measure(tmp_path)


@pytest.mark.parametrize("value", ["inf", "nan", "0", "-1e-5"])
def test_ngspice_band_not_a_level_fails(tmp_path, value):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise)
    path = tmp_path / "run.log"
    lines = [line if "ngspice_band_k1_v" not in line else f"ngspice_band_k1_v = {value}"
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure(tmp_path)


def test_ngspice_band_within_agreement(tmp_path):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise, band_scale=1.005)
    assert measure(tmp_path)["best_code"] == 2


def test_missing_run_log_fails(tmp_path):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise)
    (tmp_path / "run.log").unlink()
    with pytest.raises(OSError):
        measure(tmp_path)


def test_run_log_without_a_case_fails(tmp_path):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise)
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "_off_" not in line) + "\n")
    with pytest.raises(ValueError):
        measure(tmp_path)


def test_missing_noise_file_fails(tmp_path):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise)
    (tmp_path / "noise_off.dat").unlink()
    with pytest.raises(OSError):
        measure(tmp_path)


def test_garbled_noise_file_fails(tmp_path):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise)
    path = tmp_path / "noise_k0.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure(tmp_path)


def test_wrong_vector_fails(tmp_path):
    psr, noise = levels("k2")
    write_folder(tmp_path, psr, noise)
    write_wrdata(tmp_path / "noise_k1.dat", "frequency", FREQ, {"inoise_spectrum": np.full_like(FREQ, 1e-9)})
    with pytest.raises(ValueError):
        measure(tmp_path)
