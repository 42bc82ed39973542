#!/usr/bin/env python3
"""ferrule_pgood: the power-good comparator, its pair in a well at tail and the interleaved mirror, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Fingers, centroid_pair, chained, finger_rows, run_alone  # noqa: E402

# Transistors: name, (type, drain, gate, source, W um, L um, fingers)
PGOOD_MOS = {
    "copy1": ("n", "pbias", "nbias", "copy1", 4, 2, 1),
    "copy2": ("n", "copy1", "nbias", "copy2", 4, 2, 1),
    "copy3": ("n", "copy2", "nbias", "copy3", 4, 2, 1),
    "copy4": ("n", "copy3", "nbias", "vss", 4, 2, 1),
    "pbias": ("p", "pbias", "pbias", "vin", 2, 2, 1),
    "tail": ("p", "tail", "pbias", "vin", 2, 2, 1),
    "inp": ("p", "diode", "inp", "tail", 16, 2, 2),
    "inn": ("p", "first", "inn", "tail", 16, 2, 2),
    "switch_diode": ("n", "diode", "state", "diode_hys", 0.42, 0.5, 1),
    "switch_mirror": ("n", "first", "state_b", "first_hys", 0.42, 0.5, 1),
    "gain": ("n", "second", "first", "vss", 17, 4, 1),
    "load": ("p", "second", "pbias", "vin", 2, 2, 1),
    "state_n": ("n", "state", "second", "vss", 0.42, 1, 1),
    "state_p": ("p", "state", "second", "vin", 0.84, 1, 1),
    "state_b_n": ("n", "state_b", "state", "vss", 0.42, 0.5, 1),
    "state_b_p": ("p", "state_b", "state", "vin", 0.84, 0.5, 1),
    "out_n": ("n", "out", "state_b", "vss", 0.84, 0.5, 1),
    "out_p": ("p", "out", "state_b", "vin", 1.68, 0.5, 1),
}

# MIM: top plate, bottom plate, W um, L um
PGOOD_CAPS = {"ramp": ("second", "vin", 6, 6)}

PGOOD_PORTS = ["vin", "vss", "inp", "inn", "nbias", "out"]

BLOCK = Block("ferrule_pgood", PGOOD_MOS, caps=PGOOD_CAPS, ports=PGOOD_PORTS)

# mirror units by pairs, d on the diode side and m on the mirror side, both centred
UNIT_PAIRS = "dmdmmdmd"
UNIT_DRAINS = {"d": "diode", "m": "first"}


def mirror_units():
    """The 16 mirror units W 1 L 4 with a shared vss column between each pair, the hysteresis units at the ends.

    The dummies beside the hysteresis units are tied to their drains, the only net there."""
    columns = ["diode_hys", "diode_hys", "vss"]
    for side in UNIT_PAIRS:
        columns += [UNIT_DRAINS[side], "vss"]
    columns += ["first_hys", "first_hys"]
    gates = [None] + ["diode"] * (len(columns) - 3) + [None]
    return Fingers(1, 4, columns, gates)


def pgood_placement():
    """Output logic and bias, the PMOS at vin, the pair's well at tail, then the gain stage and the mirror."""
    # The gain stage goes first in its region, beside the tap column, because its
    # 17 um diffusion reaches further than 15 um from the tap row (LU.2).
    return [
        ("n", [["out_n"], ["state_b_n"], ["state_n"], chained(BLOCK, ["copy1", "copy2", "copy3", "copy4"])]),
        ("p", [["out_p"], ["state_b_p"], ["state_p"], ["pbias"], ["load", "tail"]]),
        ("p:tail", [centroid_pair(BLOCK, "inp", "inn", lvt=True)]),
        ("n", [chained(BLOCK, ["gain"]), ["switch_diode"], mirror_units(), ["switch_mirror"]]),
    ]


def draw(layout):
    return finger_rows(layout, BLOCK, pgood_placement(), [("ramp", 0)])


if __name__ == "__main__":
    sys.exit(run_alone(draw))
