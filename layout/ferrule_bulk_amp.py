#!/usr/bin/env python3
"""ferrule_bulk_amp: the bulk amplifier, its logic, mirror and resistor banks, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, run_alone, two_rows  # noqa: E402

# Transistors: name, (type, drain, gate, source, W um, L um, fingers)
BULK_MOS = {
    "t0n": ("n", "t0n", "trim0", "vss", 0.42, 0.35, 1),
    "t0p": ("p", "t0n", "trim0", "vin", 0.84, 0.35, 1),
    "t1n": ("n", "t1n", "trim1", "vss", 0.42, 0.35, 1),
    "t1p": ("p", "t1n", "trim1", "vin", 0.84, 0.35, 1),
    "sbn": ("n", "short_b", "t1n", "vss", 0.42, 0.35, 1),
    "sbp": ("p", "short_b", "t1n", "vin", 0.84, 0.35, 1),
    "scna": ("n", "short_c", "t0n", "scx", 0.84, 0.35, 1),
    "scnb": ("n", "scx", "t1n", "vss", 0.84, 0.35, 1),
    "scpa": ("p", "short_c", "t0n", "vin", 0.84, 0.35, 1),
    "scpb": ("p", "short_c", "t1n", "vin", 0.84, 0.35, 1),
    "sana": ("n", "short_a", "t0n", "vss", 0.42, 0.35, 1),
    "sanb": ("n", "short_a", "t1n", "vss", 0.42, 0.35, 1),
    "sapa": ("p", "sax", "t0n", "vin", 1.68, 0.35, 1),
    "sapb": ("p", "short_a", "t1n", "sax", 1.68, 0.35, 1),
    "bo1n": ("n", "offn", "bulk_off", "vss", 0.42, 0.35, 1),
    "bo1p": ("p", "offn", "bulk_off", "vin", 0.84, 0.35, 1),
    "bo2n": ("n", "off", "offn", "vss", 0.42, 0.35, 1),
    "bo2p": ("p", "off", "offn", "vin", 0.84, 0.35, 1),
    "pleg": ("n", "pbias", "nbias", "vss", 2, 2, 1),
    "pd1": ("p", "pbias", "pbias", "vin", 1, 2, 1),
    "pd2": ("p", "pbias", "pbias", "vin", 1, 2, 1),
    "pr1": ("p", "g1b", "pbias", "vin", 1, 2, 1),
    "pr2": ("p", "g1b", "pbias", "vin", 1, 2, 1),
    "pz1": ("p", "z", "pbias", "vin", 1, 2, 1),
    "pz2": ("p", "z", "pbias", "vin", 1, 2, 1),
    "pz3": ("p", "z", "pbias", "vin", 1, 2, 1),
    "m1r": ("n", "g1b", "g1b", "s1r", 10, 1, 2),
    "m1": ("n", "z", "g1", "s1", 10, 1, 2),
    "sw1r_a": ("n", "r1ra", "short_a", "r1rb", 2, 0.15, 1),
    "sw1r_b": ("n", "r1rb", "short_b", "r1rc", 2, 0.15, 1),
    "sw1r_c": ("n", "r1rc", "short_c", "vss", 2, 0.15, 1),
    "sw1_a": ("n", "r1a", "short_a", "r1b", 2, 0.15, 1),
    "sw1_b": ("n", "r1b", "short_b", "r1c", 2, 0.15, 1),
    "sw1_c": ("n", "r1c", "short_c", "vss", 2, 0.15, 1),
    "nz": ("n", "z", "z", "sz", 0.5, 1, 1),
    "zoff": ("n", "z", "off", "vss", 1, 0.15, 1),
    "tie": ("p", "bulk", "offn", "vin", 20, 0.15, 4),
}
MIRROR_OUTPUTS = 24
for _k in range(1, MIRROR_OUTPUTS + 1):
    BULK_MOS[f"m4_{_k}"] = ("n", "bulk", "z", "s4", 0.5, 1, 1)

# Resistor strings of equal segments in series: name, (W um, segment L um,
# segments, first node, {segment: node after it}, last node)
BULK_RES = {
    "r1": (1.41, 9.2, 30, "s1", {10: "r1a", 15: "r1b", 21: "r1c"}, "vss"),
    "r1r": (1.41, 9.2, 30, "s1r", {10: "r1ra", 15: "r1rb", 21: "r1rc"}, "vss"),
    "rb_1": (1.41, 9.2, 2, "vin", {}, "bulk"),
    "rb_2": (1.41, 9.2, 2, "vin", {}, "bulk"),
    "rz": (0.69, 52, 12, "sz", {}, "vss"),
    "rbig": (0.35, 3230 / 68, 68, "g1b", {}, "g1"),
}
# r4: four units of 104 um in parallel, each drawn as two 52 um segments like rz's
for _k in range(1, 5):
    BULK_RES[f"r4_{_k}"] = (0.69, 52, 2, "s4", {}, "vss")

# MIM coupling capacitor: top plate, bottom plate, W um, L um
BULK_CAP = ("g1", "vin", 50, 50)

BULK_PORTS = ["vin", "vss", "bulk", "trim0", "trim1", "bulk_off", "nbias"]

# z is the mirror's gate, a node of some 300 kOhm, where each femtofarad of stub
# costs about 0.04 degrees of well phase, so its track goes nearest the transistors.
BLOCK = Block("ferrule_bulk_amp", BULK_MOS, BULK_RES, {"coupling": BULK_CAP}, BULK_PORTS, low_tracks=["z"])


def bulk_placement():
    """Rows of the bulk amplifier, left to right, below and above the channel."""
    logic_n = ["t0n", "t1n", "sbn", "scna", "scnb", "sana", "sanb", "bo1n", "bo2n"]
    logic_p = ["t0p", "t1p", "sbp", "scpa", "scpb", "sapa", "sapb", "bo1p", "bo2p"]
    half = MIRROR_OUTPUTS // 2
    mirror = [f"m4_{k}" for k in range(1, MIRROR_OUTPUTS + 1)]

    # m1, zoff and the pbias leg go between the mirror and the PMOS strip, whose z
    # column comes first, because z and pbias each cost phase per femtofarad
    lower = [
        ("n", [[name] for name in logic_n]
              + [["sw1r_a"], ["sw1r_b"], ["sw1r_c"], ["sw1_a"], ["sw1_b"], ["sw1_c"],
                 ("dummy_left", mirror[:half]), ["nz"], ("dummy_right", mirror[half:]), ["m1r"], ["m1"], ["zoff"], ["pleg"]]),
        ("p", [["pz1", "pz2", "pz3", "pr1", "pr2", "pd1", "pd2"], ["tie"]]
              + [[name] for name in logic_p]),
        ("bank", ratio_bank()),
    ]
    # rz and r4 above the mirror, rbig's g1 end beside the MIM
    upper = [
        ("bank", [None] + [("rz", k) for k in range(12, 6, -1)]
                 + [(f"r4_{unit}", k) for unit in range(1, 5) for k in (1, 2)]
                 + [("rz", k) for k in range(6, 0, -1)] + [None]),
        ("mim", "coupling"),
        ("bank", [("rbig", k) for k in range(BULK_RES["rbig"][2], 0, -1)]),
    ]
    return lower, upper


def ratio_bank():
    """rs1, its replica and rb interleaved by pairs of segments, a dummy at each end."""
    order = [None]
    pairs = BULK_RES["r1"][2] // 2
    for k in range(pairs):
        order += [("r1", 2 * k + 1), ("r1", 2 * k + 2), ("r1r", 2 * k + 1), ("r1r", 2 * k + 2)]
        if k == pairs // 2 - 1:
            order += [("rb_1", 1), ("rb_1", 2), ("rb_2", 1), ("rb_2", 2)]
    return order + [None]


def draw(layout):
    lower, upper = bulk_placement()
    return two_rows(layout, BLOCK, lower, upper)


if __name__ == "__main__":
    sys.exit(run_alone(draw))
