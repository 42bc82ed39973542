#!/usr/bin/env python3
"""ferrule_limit: the current limit, its sense finger, mirror, clamp and MIMs, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (  # noqa: E402
    HEAVY_STUB, HEAVY_TRACK, Block, assemble, finger_part, mirror_array, nm, run_alone, strapped_part, strip_part,
)

# Transistors: name, (type, drain, gate, source, W um, L um, fingers)
LIMIT_MOS = {
    "xlevel": ("p", "hold", "hold", "vout", 1, 0.5, 1),
    "xhold": ("p", "sense_out", "hold", "sense", 120, 0.5, 8),
    "xref_diode": ("p", "pref", "pref", "vin", 4, 2, 1),
    "xref": ("p", "detect", "pref", "vin", 4, 2, 1),
    "xfloor": ("p", "gate", "pref", "vin", 0.84, 2, 1),
    "xclamp": ("p", "gate", "detect", "vin", 40, 0.15, 4),
    "xlevel_bias": ("n", "hold", "nbias", "vss", 2, 2, 1),
    "xref_leg": ("n", "pref", "nbias", "vss", 4, 2, 1),
}

# MIMs: top plate, bottom plate, W um, L um
LIMIT_CAPS = {
    "xhold_off": ("detect", "vin", 10, 10),
    "xmiller": ("detect", "gate", 12, 12),
}

LIMIT_PORTS = ["vin", "vss", "vout", "gate", "sense_gate", "bulk", "nbias"]
BLOCK = Block("ferrule_limit", LIMIT_MOS, caps=LIMIT_CAPS, ports=LIMIT_PORTS, low_tracks=["detect"])

# 55 mirror units of 4 / 1 um in three rows, xcompare in the middle of the middle row
MIRROR_ROWS = [18, 19, 18]
COMPARE_AT = (1, 10)


def mirror(c, x, top):
    return mirror_array(c, "n", nm(4), nm(1), MIRROR_ROWS, COMPARE_AT, ("sense_out", "vss", "sense_out", "detect"),
                        x + 1300, top + 500, lvt=True)


def draw(layout):
    lower = [
        ("p:bulk", [finger_part("sense", "sense_gate", "vin")]),
        ("p:sense", [strip_part(BLOCK, ["xhold"], lvt=True)]),
        ("p:vout", [strip_part(BLOCK, ["xlevel"], lvt=True)]),
        ("p:vin", [
            strip_part(BLOCK, ["xref_diode", "xref"]),
            strip_part(BLOCK, ["xfloor"]),
            strapped_part(BLOCK, "xclamp", stub=HEAVY_STUB),
        ]),
        ("n", [strip_part(BLOCK, ["xlevel_bias"]), strip_part(BLOCK, ["xref_leg"])]),
        ("array", mirror),
    ]
    widths = {"gate": HEAVY_TRACK, "vin": HEAVY_TRACK}
    return assemble(layout, BLOCK, lower, ["xhold_off", "xmiller"], widths)


if __name__ == "__main__":
    sys.exit(run_alone(draw))
