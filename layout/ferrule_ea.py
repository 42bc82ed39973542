#!/usr/bin/env python3
"""ferrule_ea: the error amplifier, a common-centroid lvt pair in its own well, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, centroid_pair, chained, finger_rows, run_alone  # noqa: E402


# Transistors: name, (type, drain, gate, source, W um, L um, fingers)
EA_MOS = {
    "bias": ("n", "nbias", "nbias", "vss", 4, 2, 1),
    "pleg": ("n", "pbias", "nbias", "vss", 2, 2, 1),
    "pdiode": ("p", "pbias", "pbias", "vin", 8, 2, 1),
    "tail1": ("p", "tail", "pbias", "vin", 8, 2, 1),
    "tail2": ("p", "tail", "pbias", "vin", 8, 2, 1),
    "tail3": ("p", "tail", "pbias", "vin", 8, 2, 1),
    "tail4": ("p", "tail", "pbias", "vin", 8, 2, 1),
    "inp": ("p", "mirror", "inp", "tail", 20, 2, 2),
    "inn": ("p", "out", "inn", "tail", 20, 2, 2),
    # each load drawn as two 4 um fingers, so the mirror is common-centroid too
    "load1": ("n", "mirror", "mirror", "vss", 8, 4, 2),
    "load2": ("n", "out", "mirror", "vss", 8, 4, 2),
}

EA_PORTS = ["vin", "vss", "inp", "inn", "out", "nbias"]

BLOCK = Block("ferrule_ea", EA_MOS, ports=EA_PORTS)


def ea_placement():
    """The mirror and bias legs, the pair's well at tail, then the tail sources in a well at vin."""
    # the diode node takes the outer columns and the dummies, since the load gates already load it
    return [
        ("n", [chained(BLOCK, ["bias"]), chained(BLOCK, ["pleg"]), centroid_pair(BLOCK, "load1", "load2")]),
        ("p:tail", [centroid_pair(BLOCK, "inp", "inn", lvt=True)]),
        ("p", [chained(BLOCK, ["pdiode", "tail1", "tail2", "tail3", "tail4"])]),
    ]


def draw(layout):
    return finger_rows(layout, BLOCK, ea_placement())


if __name__ == "__main__":
    sys.exit(run_alone(draw))
