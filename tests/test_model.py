import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ferrule.model import (
    CODES, OMEGA, code_steps, deck, fit, parse_figures, pole_fit, polar, psr_errors, run_spice,
)
from ferrule.psr import CASES, complex_at
from ferrule.wrdata import read_wrdata

ROOT = Path(__file__).parents[1]
CASES_DIR = Path(__file__).parent / "cases"

KNOWN = {
    "a_ea": 80.0, "tau_ea": 150e-9, "h_ea": 0.01, "tau_h": 5e-9,
    "a_drv": 0.99, "tau_drv": 4e-9, "gm": 0.11, "c_gd": 0.7e-12,
    "g_leak": 0.017, "c_leak": 0.2e-12, "gmbs": 0.026, "c_bulk": 0.1e-12, "gds": 0.016, "c_drain": 1e-12,
    "k0": 0.47, "k1": 0.62, "k2": 0.78, "k3": 1.0, "tau_k0": 1e-9, "tau_k1": 2e-9, "tau_k2": 3e-9, "tau_k3": 4e-9,
}


def one_pole(gain, tau):
    return gain / (1 + 1j * OMEGA * tau)


def bench_figures(p):
    """What the driver, bulk and ea benches print for a circuit with the parameters p."""
    y_bulk = -(p["gmbs"] + 1j * OMEGA * p["c_bulk"])
    drive = one_pole(p["a_drv"], p["tau_drv"])
    # the well moves a little in every driver run, and by 1 + k with the supply
    wells = {"ctrl": 0.002 - 0.003j, "vin": 1.47 - 0.007j, "vout": 0.0004 + 0.003j}
    currents = {
        "ctrl": drive * (p["gm"] - 1j * OMEGA * p["c_gd"]),
        "vin": p["g_leak"] + 1j * OMEGA * p["c_leak"] - y_bulk,
        "vout": -(p["gds"] + 1j * OMEGA * p["c_drain"]),
    }
    gates = {"ctrl": -drive, "vin": 0.988 + 0.0005j, "vout": 2e-4j}
    driver = {}
    for source in ("ctrl", "vin", "vout"):
        current = (currents[source] + y_bulk * wells[source]) * 1e3
        for part, value in (("i", current), ("gate", gates[source]), ("bulk", wells[source])):
            suffix = "_ms" if part == "i" else ""
            driver[f"{source}_{part}_re{suffix}"] = value.real
            driver[f"{source}_{part}_im{suffix}"] = value.imag

    bulk = {"offset_mv": 64.3, "yb_re_ms": y_bulk.real * 1e3, "yb_im_ms": y_bulk.imag * 1e3}
    for code in CODES:
        k = one_pole(p[f"k{code}"], p[f"tau_k{code}"])
        bulk[f"k_code{code}"] = abs(k)
        bulk[f"k_deg_code{code}"] = math.degrees(cmath.phase(k))

    gain = one_pole(p["a_ea"], p["tau_ea"])
    error = 6e-4 + 6e-5j
    out = gain * error + (p["h_ea"] + 1j * OMEGA * p["tau_h"]) / (1 + 1j * OMEGA * p["tau_ea"])
    ea = {"ea_out_v": 0.65, "vout_dc_v": 1.5006, "divider_beta": 0.4,
          "ea_gain_200k": abs(gain), "ea_deg_200k": math.degrees(cmath.phase(gain)),
          "vin_out_re": out.real, "vin_out_im": out.imag, "vin_err_re": error.real, "vin_err_im": error.imag}
    return driver, bulk, ea


def test_pole_fit_known_answer():
    gain, tau = pole_fit(one_pole(2.5, 100e-9))
    assert gain == pytest.approx(2.5, rel=1e-9)
    assert tau == pytest.approx(100e-9, rel=1e-9)


def test_pole_fit_rc_from_ngspice():
    # 1 kOhm and 1 nF: unity gain and a 1 us time constant
    data = read_wrdata(CASES_DIR / "rc_ac.dat")
    gain, tau = pole_fit(complex_at(data["frequency"], data["v(out)"], 200e3))
    assert gain == pytest.approx(1, rel=0.01)
    assert tau == pytest.approx(1e-6, rel=0.01)


@pytest.mark.parametrize("value", [polar(0.8, 2.0), polar(0.8, -95), -0.8])
def test_pole_fit_refuses_a_lead_or_a_sign(value):
    with pytest.raises(ValueError, match="one pole"):
        pole_fit(value)


def test_fit_recovers_the_parameters():
    parameters = fit(*bench_figures(KNOWN), vdd=1.8)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-18), name
    assert parameters["well_offset"] == pytest.approx(0.0643)
    assert parameters["vin_op"] == 1.8


def test_fit_reads_a_changed_sign():
    # the supply feedthrough of the amplifier turned over, and the well's capacitance with it
    changed = {**KNOWN, "h_ea": -0.01, "c_bulk": -0.1e-12}
    parameters = fit(*bench_figures(changed), vdd=1.8)
    assert parameters["h_ea"] == pytest.approx(-0.01, rel=1e-6)
    assert parameters["c_bulk"] == pytest.approx(-0.1e-12, rel=1e-6)


def levels(model_shift):
    transistor = {(case, esr): -50.0 for case in CASES for esr in ("lo", "hi")}
    return transistor, {key: level + model_shift.get(key, 0) for key, level in transistor.items()}


@pytest.mark.parametrize(
    "shift, worst, case_errors",
    [
        ({("k1", "lo"): 2.0, ("k1", "hi"): -0.5}, 2.0, {"k1": 2.0}),
        ({("k1", "lo"): -0.5, ("k1", "hi"): 2.0}, 2.0, {"k1": 2.0}),
        ({("k2", "lo"): -1.2, ("off", "hi"): 0.7}, 1.2, {"k2": 1.2, "off": 0.7}),
        ({("k2", "lo"): 0.7, ("off", "hi"): -1.2}, 1.2, {"k2": 0.7, "off": 1.2}),
    ],
)
def test_psr_errors_take_the_worst(shift, worst, case_errors):
    largest, errors = psr_errors(*levels(shift))
    assert largest == pytest.approx(worst)
    for case in CASES:
        assert errors[case] == pytest.approx(case_errors.get(case, 0))


def test_code_steps_known_answer():
    steps = code_steps({"k0": 0.5, "k1": 0.6, "k2": 0.8, "k3": 0.9})
    assert steps["k_step_min"] == pytest.approx(1.125)
    assert steps["k_step_max"] == pytest.approx(4 / 3)


def test_code_steps_in_both_orders():
    rising = code_steps({"k0": 0.5, "k1": 0.75, "k2": 0.8, "k3": 1.0})
    falling = code_steps({"k0": 0.5, "k1": 0.55, "k2": 0.8, "k3": 0.84})
    assert rising["k_step_min"] == pytest.approx(0.8 / 0.75)
    assert rising["k_step_max"] == pytest.approx(1.5)
    assert falling["k_step_min"] == pytest.approx(1.05)
    assert falling["k_step_max"] == pytest.approx(0.8 / 0.55)


def test_code_steps_show_codes_out_of_order():
    steps = code_steps({"k0": 0.9, "k1": 0.6, "k2": 0.8, "k3": 1.0})
    assert steps["k_step_min"] == pytest.approx(2 / 3)


@pytest.mark.parametrize("gains", [
    {"k0": 0.5, "k1": 0.6, "k2": 0.8},
    {"k0": 0.5, "k1": 0.0, "k2": 0.8, "k3": 1.0},
    {"k0": 0.5, "k1": float("nan"), "k2": 0.8, "k3": 1.0},
])
def test_code_steps_refuse_missing_or_garbled(gains):
    with pytest.raises((KeyError, ValueError)):
        code_steps(gains)


def test_parse_figures():
    text = "noise line\nk_code0 = 0.47337\nk_phase_deg = -1.1\nk_phase_deg = -0.9\n"
    assert parse_figures(text, ["k_code0"], "bulk") == {"k_code0": 0.47337}


@pytest.mark.parametrize(
    "text, message",
    [
        ("k_code1 = 0.6\n", "k_code0 printed 0 times"),
        ("k_code0 = 0.4\nk_code0 = 0.5\n", "k_code0 printed 2 times"),
        ("k_code0 = 0.4.7\n", "not a number"),
        ("k_code0 = nan\n", "not finite"),
    ],
)
def test_parse_figures_refuses_missing_or_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        parse_figures(text, ["k_code0"], "bulk")


def test_deck_puts_the_corner_after_the_title():
    lines = deck("psr.sp", ['.include "header.spice"'], ["* top"], ["pre_osdi x.osdi"])
    assert lines[0] == "ferrule supply rejection"
    assert lines[1] == '.include "header.spice"'
    assert "* top" in lines and ".include cells/ferrule.spice" not in lines
    assert lines[lines.index(".control") + 1] == "pre_osdi x.osdi"
    assert ".end" not in lines


def test_compiled_model_against_its_equations(tmp_path):
    # needs openvaf and ngspice; a missing tool fails the test
    osdi = tmp_path / "ferrule.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/ferrule.va"), "-o", str(osdi)], check=True, capture_output=True)
    shutil.copy(CASES_DIR / "model_ac.cir", tmp_path)
    done = subprocess.run(["ngspice", "-b", "model_ac.cir"], cwd=tmp_path, capture_output=True, text=True, check=True)
    names = ["well_dc_v", "i_re", "i_im", "well_re", "well_im"]
    figures = parse_figures(done.stdout, names, "model_ac.cir")

    p = {**KNOWN, "tau_k2": 30e-9}
    feedthrough = (p["h_ea"] + 1j * OMEGA * p["tau_h"]) / (1 + 1j * OMEGA * p["tau_ea"])
    drive = one_pole(p["a_drv"], p["tau_drv"]) * feedthrough
    ripple = one_pole(p["k2"], p["tau_k2"])
    current = (drive * (p["gm"] - 1j * OMEGA * p["c_gd"]) + p["g_leak"] + 1j * OMEGA * p["c_leak"]
               - (p["gmbs"] + 1j * OMEGA * p["c_bulk"]) * ripple)
    assert figures["well_dc_v"] == pytest.approx(1.8 - 0.064, abs=1e-6)
    assert complex(figures["well_re"], figures["well_im"]) == pytest.approx(1 + ripple, rel=1e-5)
    assert complex(figures["i_re"], figures["i_im"]) == pytest.approx(current, rel=1e-5)


def test_run_spice_fails_on_an_ngspice_error(tmp_path):
    lines = ["broken deck", "v1 a 0 1", "r1 a 0 {missing}", ".control", "op", "print v(a)", ".endc"]
    with pytest.raises(ValueError, match="ngspice failed"):
        run_spice(tmp_path, "broken", lines, 1.8)


def test_command_needs_signoff(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "ferrule.model"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr and done.stdout == ""
