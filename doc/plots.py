#!/usr/bin/env python3
"""Datasheet curves at the typical corner, from fresh signoff sim runs."""
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ferrule.loop import middlebrook  # noqa: E402
from ferrule.wrdata import read_wrdata, vector  # noqa: E402

OUT = ROOT / "build" / "plots"


def run(bench):
    folder = OUT / bench
    subprocess.run(["signoff", "sim", "signoff/ferrule.toml", bench, "--corner", "tt",
                    "--samples", "0", "--out", str(folder)], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return folder / "spec" / bench


def psr():
    runs = run("psr") / "tt_vdd_1.8"
    fig, axis = plt.subplots(figsize=(6, 4))
    for case in ("k0", "k1", "k2", "k3", "off"):
        data = read_wrdata(runs / f"psr_{case}_hi.dat")
        label = "bulk path off" if case == "off" else f"code {case[1]}"
        axis.semilogx(data["frequency"], 20 * np.log10(np.abs(vector(data, "vout"))), label=label)
    axis.axvline(200e3, color="gray", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.set_title("Supply rejection, tt, 10 mA, 100 mOhm ESR")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "psr_tt.png", dpi=90)


def loop():
    runs = run("loop")
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for folder, label in (("tt_esr_0.01_iload_0.01", "10 mA"), ("tt_esr_0.01_iload_0.0001", "0.1 mA")):
        data = read_wrdata(runs / folder / "loop_k2.dat")
        t = middlebrook(vector(data, "tv"), vector(data, "ti"))
        gain.semilogx(data["frequency"], 20 * np.log10(np.abs(t)), label=label)
        phase.semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(t))), label=label)
    gain.axhline(0, color="gray", linewidth=0.5)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain, tt, code 2, 10 mOhm ESR")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "loop_tt.png", dpi=90)


def system():
    runs = run("system") / "tt"
    data = read_wrdata(runs / "system.dat")
    time = data["time"] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(time, vector(data, "vout"), label="vout")
    top.plot(time, vector(data, "vin"), label="vin", linewidth=0.5)
    top.set_ylabel("V")
    top.set_ylim(1.3, 1.9)
    top.legend(loc="lower right")
    for name in ("pgood", "bulk_off", "sink0", "sink1", "sink2"):
        bottom.plot(time, vector(data, name), label=name)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="center right", fontsize=7)
    top.set_title("Whole circuit with the decoder, tt")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "system_tt.png", dpi=90)


def main():
    psr()
    loop()
    system()
    return 0


if __name__ == "__main__":
    sys.exit(main())
