#!/usr/bin/env python3
"""ferrule_reverse: reverse blocking of the pass array, its comparator, switches and keepers, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, assemble, run_alone, strapped_part, strip_part  # noqa: E402

# Transistors: name, (type, drain, gate, source, W um, L um, fingers)
REVERSE_MOS = {
    # supply selector and bias
    "xselect_in": ("p", "vmax", "reverse", "vin", 2, 0.35, 1),
    "xselect_out": ("p", "vmax", "reverse_b", "vout", 2, 1, 1),
    "xreservoir": ("n", "vss", "vmax", "vss", 8, 8, 1),
    "xbias": ("p", "nbias", "vss", "vmax", 0.42, 20, 1),
    "xbias_diode": ("n", "nbias", "nbias", "vss", 1, 4, 1),
    "xbias_vin": ("p", "nbias", "reverse_b", "vin", 0.42, 8, 1),

    # comparator
    "xsense_in": ("p", "sense", "sense", "vin", 2, 1, 1),
    "xsense_out": ("p", "detect", "sense", "vout", 2, 1, 1),
    "xsink_in": ("n", "sense", "nbias", "vss", 1, 4, 1),
    "xsink_out": ("n", "detect", "nbias", "vss", 1, 4, 1),
    "xsink_hys": ("n", "hys", "nbias", "vss", 1, 4, 1),
    "xswitch_hys": ("n", "detect", "reverse_b", "hys", 0.42, 0.5, 1),

    # output logic on vmax
    "xsquare_n": ("n", "detect_b", "detect", "vss", 0.42, 0.5, 1),
    "xsquare_p": ("p", "detect_b", "detect", "vmax", 0.84, 0.5, 1),
    "xreverse_n": ("n", "reverse", "detect_b", "vss", 1, 0.15, 1),
    "xreverse_p": ("p", "reverse", "detect_b", "vmax", 2, 0.35, 1),
    "xreverse_hold": ("n", "reverse", "vin", "vss", 0.42, 8, 1),
    "xreverse_b_n": ("n", "reverse_b", "reverse", "vss", 1, 0.15, 1),
    "xreverse_b_p": ("p", "reverse_b", "reverse", "vmax", 2, 0.35, 1),

    # gate and well switches, pull-ups and keepers
    "xgate_n": ("n", "drive", "reverse_b", "gate", 20, 0.15, 4),
    "xgate_p": ("p", "drive", "reverse", "gate", 40, 0.35, 8),
    "xgate_up": ("p", "gate", "reverse_b", "vout", 4, 0.15, 1),
    "xwell": ("p", "bulk", "reverse", "well_drive", 80, 0.35, 16),
    "xwell_n": ("n", "well_drive", "reverse_b", "bulk", 4, 0.15, 1),
    "xwell_up": ("p", "bulk", "reverse_b", "vout", 4, 0.15, 1),
    "xreverse_keep": ("p", "reverse", "vin", "vout", 1, 0.35, 1),
    "xgate_keep": ("p", "gate", "vin", "vout", 2, 0.35, 1),
    "xwell_keep": ("p", "bulk", "vin", "vout", 1, 1, 1),

    # low supply detector
    "xlow_sense": ("n", "low", "vin", "vss", 1, 1, 1),
    "xlow_load1": ("p", "low", "vss", "low_mid", 0.42, 20, 1),
    "xlow_load2": ("p", "low_mid", "vss", "vmax", 0.42, 20, 1),

    # pgood gating
    "xpgood_b_n": ("n", "pgood_b", "pgood_in", "vss", 0.42, 0.5, 1),
    "xpgood_b_p": ("p", "pgood_b", "pgood_in", "vin", 0.84, 0.5, 1),
    "xpgood_p1": ("p", "stack1", "pgood_b", "vin", 3, 0.5, 1),
    "xpgood_p2": ("p", "stack2", "reverse", "stack1", 3, 0.5, 1),
    "xpgood_p3": ("p", "pgood", "low", "stack2", 3, 0.5, 1),
    "xpgood_n1": ("n", "pgood", "pgood_b", "vss", 0.84, 0.5, 1),
    "xpgood_n2": ("n", "pgood", "reverse", "vss", 0.84, 0.5, 1),
    "xpgood_n3": ("n", "pgood", "low", "vss", 0.84, 0.5, 1),
}

REVERSE_PORTS = ["vin", "vss", "vout", "drive", "gate", "well_drive", "bulk", "pgood_in", "pgood"]
BLOCK = Block("ferrule_reverse", REVERSE_MOS, ports=REVERSE_PORTS, low_tracks=["sense", "detect"])


def strips(names, lvt=False):
    return [strip_part(BLOCK, [name], lvt=lvt) for name in names]


def reverse_placement():
    """The long loads, the comparator and pgood NMOS, the PMOS on vin and vout, the logic and switches on vmax."""
    # The sense sinks share a vss column, and so do the bias diode and the hysteresis
    # unit. Regular devices stay out of the runs of lvt parts, which share one LVTN box,
    # so the reservoir ends the NMOS and the two regular pull-ups sit between lvt runs of the
    # vmax well. The vin bias ends that well, east of every pin that the macro reaches.
    return [
        ("p:vmax", [strip_part(BLOCK, ["xbias", "xlow_load2", "xlow_load1"])]),
        ("n", [strip_part(BLOCK, ["xbias_diode", "xsink_hys"])]
              + strips(["xswitch_hys"]) + [strip_part(BLOCK, ["xsink_in", "xsink_out"])]
              + strips(["xlow_sense", "xpgood_n3", "xpgood_n2", "xpgood_n1", "xpgood_b_n"])),
        ("p:vin", strips(["xpgood_b_p", "xpgood_p1", "xpgood_p2", "xpgood_p3"]) + strips(["xsense_in"], lvt=True)),
        ("p:vout", strips(["xsense_out"], lvt=True)),
        ("n", strips(["xsquare_n", "xreverse_n", "xreverse_hold", "xreverse_b_n", "xwell_n"], lvt=True)
              + [strapped_part(BLOCK, "xgate_n", lvt=True), strip_part(BLOCK, ["xreservoir"])]),
        ("p:vmax", strips(["xsquare_p", "xreverse_p"], lvt=True)
                   + [strip_part(BLOCK, ["xselect_in", "xreverse_b_p"], lvt=True)]
                   + strips(["xselect_out", "xreverse_keep", "xgate_keep"], lvt=True)
                   + [strapped_part(BLOCK, name, lvt=True) for name in ("xgate_p", "xwell")]
                   + strips(["xwell_keep"], lvt=True)
                   + strips(["xgate_up", "xwell_up"])
                   + strips(["xbias_vin"], lvt=True)),
    ]


def draw(layout):
    return assemble(layout, BLOCK, reverse_placement(), [], {})


if __name__ == "__main__":
    sys.exit(run_alone(draw))
