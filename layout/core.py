#!/usr/bin/env python3
"""Draws the ferrule core (pass array and bulk amplifier) into build/layout/."""
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# SKY130 drawing layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

# all geometry in nm
UM = 1000


def nm(value):
    """um to nm, on the 5 nm grid"""
    return int(round(value * UM / 5)) * 5


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        self.dy = 0

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1 + self.dy, y2 + self.dy))
        self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))

    def ring(self, layer, x1, y1, x2, y2, width):
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=0):
        """Centred array of square cuts inside a rectangle, kept margin from its edges."""
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        left, bottom, right, top = left + margin, bottom + margin, right - margin, top - margin
        pitch = size + space
        columns = max(1, (right - left - size) // pitch + 1)
        rows = max(1, (top - bottom - size) // pitch + 1)
        if right - left < size or top - bottom < size:
            raise ValueError(f"no room for a {layer} cut in {x1} {y1} {x2} {y2}")
        x0 = left + (right - left - (columns - 1) * pitch - size) // 2
        y0 = bottom + (top - bottom - (rows - 1) * pitch - size) // 2
        x0, y0 = x0 // 5 * 5, y0 // 5 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(x, y)))


# contact and via sizes and spacings, nm
LICON, LICON_SPACE = 170, 170
MCON, MCON_SPACE = 170, 190
VIA1, VIA1_SPACE = 150, 170
VIA2, VIA2_SPACE = 200, 200

# --- pass array -------------------------------------------------------------

# Fingers of the schematic (100 of W 30 um in four 7.5 um gates) are drawn as
# 400 gates in four rows of 100, each row with a dummy gate at both ends, so
# the eight dummy gates equal the schematic's two dummy fingers.
PASS_ROWS = 4
PASS_GATES_PER_ROW = 100
GATE_W = 7500
GATE_L = 150
GATE_PITCH = 480        # 0.33 um diffusion between gates, 0.08 um licon to gate
END_DIFF = 310          # outer diffusion, licon 0.06 um from its edge
ROW_PITCH = 10500       # 3 um between rows for the gate bar, dummy heads and a well tap
TAP_WIDTH = 410

# Current density, from the kit's technology LEF (average, Tj 90 C): met1 and
# met2 2.8 mA/um, met3 6.8 mA/um, via1 0.29 mA and via2 0.48 mA a cut. The 10 mA
# leaves the array on 4 um met3 buses (27 mA). A row carries 2.5 mA on 3.25 um
# met2 straps (9.1 mA), and each source or drain stripe 50 uA.
STRAP_GAP = 400
PASS_BUS = 4000
PASS_COLUMNS = 8
PASS_COLUMN_WIDTH = 4000


def pass_array(layout):
    c = Cell(layout, "ferrule_pass")
    gates = PASS_GATES_PER_ROW + 2
    gate_x = [END_DIFF + GATE_L // 2 + i * GATE_PITCH for i in range(gates)]
    column_x = [END_DIFF - 60 - LICON // 2] + [x + GATE_PITCH // 2 for x in gate_x]
    row_length = gate_x[-1] + GATE_L // 2 + END_DIFF

    # rows of fingers
    strap_half = (GATE_W - 2 * 300 - STRAP_GAP) // 2
    straps = {"vin": [], "vout": []}
    for row in range(PASS_ROWS):
        y0 = row * ROW_PITCH
        y1 = y0 + GATE_W
        c.box("diff", 0, y0, row_length, y1)
        c.box("psdm", -125, y0 - 125, row_length + 125, y1 + 125)

        # gates, dummies with a head below, the rest on a bar above
        for i, x in enumerate(gate_x):
            dummy = i in (0, gates - 1)
            if dummy:
                c.box("poly", x - 75, y0 - 135, x + 75, y1 + 130)
                c.box("poly", x - 165, y0 - 485, x + 165, y0 - 135)
                c.box("licon", x - 85, y0 - 405, x + 85, y0 - 235)
                c.box("npc", x - 185, y0 - 505, x + 185, y0 - 135)
            else:
                c.box("poly", x - 75, y0 - 130, x + 75, y1 + 135)
                c.box("licon", x - 85, y1 + 235, x + 85, y1 + 405)
                c.box("mcon", x - 85, y1 + 235, x + 85, y1 + 405)
        first, last = gate_x[1], gate_x[-2]
        c.box("poly", first - 165, y1 + 135, last + 165, y1 + 485)
        c.box("npc", first - 185, y1 + 135, last + 185, y1 + 505)
        c.box("li", first - 165, y1 + 235, last + 165, y1 + 405)
        c.box("met1", -2000, y1 + 205, last + 145, y1 + 735)

        # dummy gates tied to the diffusion on both sides, which is vin
        for left, right in ((column_x[0], column_x[1]), (column_x[-2], column_x[-1])):
            c.box("li", left - 85, y0 - 405, right + 85, y0 - 235)
            c.box("li", left - 85, y0 - 405, left + 85, y0)
            c.box("li", right - 85, y0 - 405, right + 85, y0)

        # source and drain stripes
        vin_strap = (y0 + 300, y0 + 300 + strap_half)
        vout_strap = (y1 - 300 - strap_half, y1 - 300)
        for j, x in enumerate(column_x):
            net = "vin" if j % 2 == 1 or j in (0, len(column_x) - 1) else "vout"
            c.box("li", x - 85, y0 - 20, x + 85, y1 + 20)
            c.cuts("licon", x - 85, y0 + 60, x + 85, y1 - 60, LICON, LICON_SPACE)
            c.box("met1", x - 130, y0, x + 130, y1)
            c.cuts("mcon", x - 85, y0 + 60, x + 85, y1 - 60, MCON, MCON_SPACE)
            strap = vin_strap if net == "vin" else vout_strap
            c.cuts("via1", x - 75, strap[0] + 85, x + 75, strap[1] - 85, VIA1, VIA1_SPACE)
        c.box("met2", 0, vin_strap[0], row_length, vin_strap[1])
        c.box("met2", 0, vout_strap[0], row_length, vout_strap[1])
        straps["vin"].append(vin_strap)
        straps["vout"].append(vout_strap)

        # well tap between this row and the next
        if row < PASS_ROWS - 1:
            ty = y1 + (ROW_PITCH - GATE_W) // 2 - TAP_WIDTH // 2
            straps.setdefault("taps", []).append(ty)

    top_y = (PASS_ROWS - 1) * ROW_PITCH + GATE_W

    # gate spine
    c.box("met1", -2000, 0, -1000, top_y + 735)
    c.label("met1_label", "gate", -1500, top_y // 2)

    # bulk ring with taps between rows, all of it the well's contact
    ring = (-3000 - TAP_WIDTH, -1500 - TAP_WIDTH, row_length + 1500 + TAP_WIDTH, top_y + 1500 + TAP_WIDTH)
    c.ring("tap", *ring, TAP_WIDTH)
    c.ring("li", *ring, TAP_WIDTH)
    c.ring("met1", *ring, TAP_WIDTH)
    c.ring("nsdm", ring[0] - 125, ring[1] - 125, ring[2] + 125, ring[3] + 125, TAP_WIDTH + 250)
    _ring_cuts(c, ring, TAP_WIDTH, metal=True)
    for ty in straps.get("taps", []):
        c.box("tap", ring[0], ty, ring[2], ty + TAP_WIDTH)
        c.box("li", ring[0], ty, ring[2], ty + TAP_WIDTH)
        c.box("nsdm", ring[0], ty - 125, ring[2], ty + TAP_WIDTH + 125)
        c.cuts("licon", ring[0] + TAP_WIDTH + 200, ty, ring[2] - TAP_WIDTH - 200, ty + TAP_WIDTH, LICON, 330, 120)
    c.label("met1_label", "bulk", ring[2] - TAP_WIDTH // 2, (ring[1] + ring[3]) // 2)
    well = (ring[0] - 180, ring[1] - 180, ring[2] + 180, ring[3] + 180)
    c.box("nwell", *well)

    # substrate guard ring
    guard = (well[0] - 600 - TAP_WIDTH, well[1] - 600 - TAP_WIDTH, well[2] + 600 + TAP_WIDTH, well[3] + 600 + TAP_WIDTH)
    c.ring("tap", *guard, TAP_WIDTH)
    c.ring("li", *guard, TAP_WIDTH)
    c.ring("met1", *guard, TAP_WIDTH)
    c.ring("psdm", guard[0] - 125, guard[1] - 125, guard[2] + 125, guard[3] + 125, TAP_WIDTH + 250)
    _ring_cuts(c, guard, TAP_WIDTH, metal=True)
    c.label("met1_label", "vss", guard[0] + TAP_WIDTH // 2, (guard[1] + guard[3]) // 2)

    # met3 columns, alternating vin and vout, and the two buses
    vout_bus = (guard[1] - 1000 - PASS_BUS, guard[1] - 1000)
    vin_bus = (guard[3] + 1000, guard[3] + 1000 + PASS_BUS)
    c.box("met3", guard[0], vout_bus[0], guard[2], vout_bus[1])
    c.box("met3", guard[0], vin_bus[0], guard[2], vin_bus[1])
    span = row_length - PASS_COLUMN_WIDTH
    for k in range(PASS_COLUMNS):
        x = (span * k // (PASS_COLUMNS - 1)) // 5 * 5
        net = "vin" if k % 2 == 0 else "vout"
        lo = straps["vin"][0][0] if net == "vin" else vout_bus[0]
        hi = vin_bus[1] if net == "vin" else straps["vout"][-1][1]
        c.box("met3", x, lo, x + PASS_COLUMN_WIDTH, hi)
        for strap in straps[net]:
            c.cuts("via2", x, strap[0], x + PASS_COLUMN_WIDTH, strap[1], VIA2, VIA2_SPACE, 100)
    c.label("met3_label", "vin", (guard[0] + guard[2]) // 2, (vin_bus[0] + vin_bus[1]) // 2)
    c.label("met3_label", "vout", (guard[0] + guard[2]) // 2, (vout_bus[0] + vout_bus[1]) // 2)
    return c.cell


def _ring_cuts(c, ring, width, metal):
    x1, y1, x2, y2 = ring
    sides = [
        (x1 + width + 200, y1, x2 - width - 200, y1 + width),
        (x1 + width + 200, y2 - width, x2 - width - 200, y2),
        (x1, y1 + width + 200, x1 + width, y2 - width - 200),
        (x2 - width, y1 + width + 200, x2, y2 - width - 200),
    ]
    for side in sides:
        c.cuts("licon", *side, LICON, 330, 120)
        if metal:
            c.cuts("mcon", *side, MCON, 330, 120)



# --- bulk amplifier ---------------------------------------------------------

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
        ("mim", None),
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


def segment_nets(name, index):
    width, length, count, first, taps, last = BULK_RES[name]
    def node(k):
        if k == 0:
            return first
        if k == count:
            return last
        return taps.get(k, f"{name}_n{k}")
    return node(index - 1), node(index)


class Pin:
    def __init__(self, x, y, net, layer):
        self.x, self.y, self.net, self.layer = x, y, net, layer


def chain_columns(fingers):
    """Source and drain columns of fingers in a row, or None if neighbours share no net.

    The first finger is tried source first, then drain first."""
    for first in ((fingers[0][3], fingers[0][1]), (fingers[0][1], fingers[0][3])):
        columns = list(first)
        for _, drain, _, source, _, _ in fingers[1:]:
            if columns[-1] == source:
                columns.append(drain)
            elif columns[-1] == drain:
                columns.append(source)
            else:
                break
        else:
            return columns
    return None


def mos_strip(c, kind, names, x0, dummies=()):
    """One diffusion with the listed devices chained, sharing source and drain columns.

    Gates face +y, where a poly bar joins them to a contact right of the diffusion.
    Returns the pins (met1 stripes starting at y = 0 or at the gate pad) and the right edge."""
    fingers = []
    for name in names:
        _, drain, gate, source, width, length, count = BULK_MOS[name]
        for f in range(count):
            fingers.append((name, drain, gate, source, nm(width) // count, nm(length)))
    gate_net = fingers[0][2]
    width, length = fingers[0][4], fingers[0][5]
    assert all(f[2] == gate_net and f[4] == width and f[5] == length for f in fingers), names

    # column nets, each finger turned to share its left column with the previous finger
    columns = chain_columns(fingers)
    if columns is None:
        raise ValueError(f"the fingers of {names} share no column chain")
    gates = [gate_net] * len(fingers)
    if "left" in dummies:
        columns.insert(0, columns[0])
        gates.insert(0, None)
    if "right" in dummies:
        columns.append(columns[-1])
        gates.append(None)

    # the gate contact goes on the side away from a dummy, so its bar clears the dummy
    pad_left = "right" in dummies
    if pad_left:
        pad, x0 = x0, x0 + 580
    pitch = length + 330
    gate_x = [x0 + 310 + i * pitch for i in range(len(gates))]
    column_x = [x0 + 145] + [g + length + 165 for g in gate_x]
    right = column_x[-1] + 145
    implant = "nsdm" if kind == "n" else "psdm"
    c.box("diff", x0, 0, right, width)
    c.box(implant, x0 - 125, -125, right + 125, width + 125)

    pins = []
    for j, x in enumerate(column_x):
        c.box("li", x - 85, -20, x + 85, width + 20)
        c.cuts("licon", x - 85, 60, x + 85, width - 60, LICON, LICON_SPACE)
        dummy_column = (j == 0 and "left" in dummies) or (j == len(column_x) - 1 and "right" in dummies)
        if not dummy_column:
            c.cuts("mcon", x - 85, 60, x + 85, width - 60, MCON, MCON_SPACE)
            pins.append(Pin(x, 0, columns[j], "met1"))

    # gates, dummies tied by a head behind the diffusion to the columns either side
    head_half = max(165, length // 2)
    live = [g for g, net in zip(gate_x, gates) if net]
    for g, net in zip(gate_x, gates):
        if net:
            c.box("poly", g, -130, g + length, width + 135)
            continue
        centre = g + length // 2
        c.box("poly", g, -135, g + length, width + 130)
        c.box("poly", centre - head_half, -485, centre + head_half, -135)
        c.box("licon", centre - 85, -405, centre + 85, -235)
        c.box("npc", centre - head_half - 20, -505, centre + head_half + 20, -135)
        k = gate_x.index(g)
        left, right_column = column_x[k], column_x[k + 1]
        c.box("li", left - 85, -405, right_column + 85, -235)
        c.box("li", left - 85, -405, left + 85, 0)
        c.box("li", right_column - 85, -405, right_column + 85, 0)

    if pad_left:
        c.box("poly", pad, width + 135, live[-1] + length, width + 485)
    else:
        pad = right + 250
        c.box("poly", live[0], width + 135, pad + 330, width + 485)
    c.box("licon", pad + 80, width + 225, pad + 250, width + 395)
    c.box("npc", pad - 20, width + 125, pad + 350, width + 495)
    c.box("li", pad, width + 180, pad + 330, width + 440)
    c.box("mcon", pad + 80, width + 225, pad + 250, width + 395)
    pins.append(Pin(pad + 165, width + 165, gate_net, "met1"))
    return pins, max(pad + 330, right), width + 495


def strip_names(strip):
    return strip[1] if isinstance(strip, tuple) else strip


def strip_top(strip):
    """Top of a strip's gate contact above its diffusion's lower edge."""
    _, _, _, _, width, _, count = BULK_MOS[strip_names(strip)[0]]
    return nm(width) // count + 495


def mos_region(c, kind, strips, x0, top):
    """Strips of one type side by side over a body tap, in an n-well for PMOS.

    Every strip is raised so that its gate contact ends at top, which keeps the
    stubs of narrow devices up to the channel short."""
    pins, x = [], x0 + 900
    for strip in strips:
        dummies = ()
        if isinstance(strip, tuple):
            dummies = (strip[0].split("_")[1],)
        c.dy = top - strip_top(strip)
        strip_pins, x, _ = mos_strip(c, kind, strip_names(strip), x, dummies)
        c.dy = 0
        for pin in strip_pins:
            pin.y += top - strip_top(strip)
        pins += strip_pins
        x += 500
    right = x

    # one implant over the whole row, so strips of unequal height leave no notch
    implant = "nsdm" if kind == "n" else "psdm"
    c.box(implant, x0 + 900 - 125, -125, right - 500 + 125, top + 125)

    # body tap behind the strips, brought forward at the left end
    tap_implant, body = ("psdm", "vss") if kind == "n" else ("nsdm", "vin")
    c.box("tap", x0, -1300, right, -890)
    c.box(tap_implant, x0 - 125, -1425, right + 125, -765)
    c.box("li", x0, -1300, right, -890)
    c.box("met1", x0, -1300, right, -890)
    c.cuts("licon", x0, -1300, right, -890, LICON, 330, 120)
    c.cuts("mcon", x0, -1300, right, -890, MCON, 330, 120)
    c.box("met1", x0, -1300, x0 + 410, 0)
    pins.append(Pin(x0 + 205, 0, body, "met1"))
    if kind == "p":
        c.box("nwell", x0 - 180, -1480, right + 180, top + 300)
    return pins, right + 180, top


def res_segment(c, x, y, width, length):
    """res_high_po segment from y up: contact heads of 2.08 um at both ends, as the kit's PCell draws them."""
    body0, body1 = y + 2080, y + 2080 + length
    top = body1 + 2080
    c.box("poly", x, y, x + width, top)
    c.box("polyres", x, body0, x + width, body1)
    c.box("npc", x - 95, y - 95, x + width + 95, top + 95)
    bars = max(1, (width - 160 - 190) // 710 + 1)
    bar0 = x + (width - (bars - 1) * 710 - 190) // 2
    for head0, head1 in ((y, body0), (body1, top)):
        lo = head0 + 80 if head0 == y else head0
        for b in range(bars):
            c.box("licon", bar0 + b * 710, lo, bar0 + b * 710 + 190, lo + 2000)
        li0, li1 = (y, y + 2160) if head0 == y else (body1 - 80, top)
        c.box("li", x, li0, x + width, li1)
        c.cuts("mcon", x, li0 + 30, x + width, li1 - 30, MCON, MCON_SPACE, 60)
        metal = (x + 50, li0 + 30, x + width - 50, li1 - 30) if width > 400 else (x - 20, li0 + 30, x + width + 20, li1 - 30)
        c.box("met1", *metal)
    return top


def res_bank(c, order, x0, y0, stub):
    """Segments side by side from y0 up, heads joined in metal where neighbours share a net.

    A head whose net leaves the bank becomes a pin at the bottom edge: directly for a bottom
    head, by a return line in the gap beside the segment for a top head. stub is the layer
    of the pins (met1 or met3)."""
    units = []
    for entry in order:
        if entry is None:
            units.append(("dummy", 0, ("vss", "vss")))
        else:
            units.append((entry[0], entry[1], segment_nets(*entry)))
    widths = {BULK_RES[u[0]][0] for u in units if u[0] != "dummy"}
    lengths = {BULK_RES[u[0]][1] for u in units if u[0] != "dummy"}
    assert len(widths) == 1 and len(lengths) == 1, "a bank holds one segment size"
    width, length = nm(widths.pop()), nm(lengths.pop())
    pitch = width + max(480, 1260 - width)

    # ends: bottom and top net of every segment
    ends = []
    for i, (name, _, (a, b)) in enumerate(units):
        if ends and ends[-1][1] in (a, b):
            bottom = b if ends[-1][1] == a else a
            ends.append((bottom, ends[-1][1]))
            continue
        following = units[i + 1][2] if i + 1 < len(units) else ()
        ends.append((a, b) if b in following else (b, a) if a in following else (a, b))

    # a run of joined heads needs one pin, unless it holds every head of a joint between segments
    count = {}
    for bottom, top in ends:
        count[bottom] = count.get(bottom, 0) + 1
        count[top] = count.get(top, 0) + 1
    internal = {net for name, _, pair in units for net in pair if net.startswith(f"{name}_n")}

    def gap_free(lo, hi):
        if (lo, hi) in gaps_used:
            return False
        return lo < 0 or hi >= len(ends) or ends[lo][0] != ends[hi][0]

    pins, gaps_used = [], set()
    top_y = y0
    for i in range(len(ends)):
        top_y = res_segment(c, x0 + i * pitch, y0, width, length)
    for i, (bottom, top) in enumerate(ends):
        x = x0 + i * pitch
        centre = x + width // 2
        for level, net in ((0, bottom), (1, top)):
            if i and ends[i - 1][level] == net:
                y_lo, y_hi = (y0 + 30, y0 + 2130) if level == 0 else (top_y - 2130, top_y - 30)
                c.box("met1", x - pitch + width - 50, y_lo, x + 50, y_hi)
                continue
            last = i
            while last + 1 < len(ends) and ends[last + 1][level] == net:
                last += 1
            if net in internal and count[net] == last - i + 1:
                continue
            if level == 0:
                pins.append(Pin(centre, y0, net, stub))
                if stub == "met3":
                    c.box("via1", centre - 75, y0 + 300, centre + 75, y0 + 450)
                    c.box("met2", centre - 200, y0 + 215, centre + 200, y0 + 1200)
                    c.box("via2", centre - 100, y0 + 800, centre + 100, y0 + 1000)
                    c.box("met3", centre - 165, y0, centre + 165, y0 + 1065)
                else:
                    c.box("met1", centre - 130, y0, centre + 130, y0 + 500)
                continue
            for gap in ((i, i + 1), (i - 1, i)):
                if gap_free(*gap):
                    break
            else:
                raise ValueError(f"no gap for the top pin of segment {i} ({net})")
            gaps_used.add(gap)
            gap_x = x0 + gap[0] * pitch + width + (pitch - width) // 2
            y_head = top_y - 1000
            if stub == "met3":
                c.box("via1", centre - 75, y_head - 75, centre + 75, y_head + 75)
                c.box("met2", min(centre, gap_x) - 200, y_head - 200, max(centre, gap_x) + 200, y_head + 200)
                c.box("via2", gap_x - 100, y_head - 100, gap_x + 100, y_head + 100)
                c.box("met3", gap_x - 165, y0, gap_x + 165, y_head + 165)
            else:
                c.box("met1", min(centre, gap_x) - 130, y_head - 500, max(centre, gap_x) + 130, y_head + 500)
                c.box("met1", gap_x - 130, y0, gap_x + 130, y_head)
            pins.append(Pin(gap_x, y0, net, stub))
    right = x0 + (len(ends) - 1) * pitch + width
    c.box("rpm", x0 - 200, y0 - 200, right + 200, top_y + 200)
    c.box("psdm", x0 - 110, y0 - 110, right + 110, top_y + 110)
    return pins, right, top_y


def mim(c, x0, y0):
    """cap_mim_m3_1 from y0 up; the met3 bottom plate and a met4 tap of the top plate come down as pins."""
    top_net, bottom_net, width, length = BULK_CAP
    w, l = nm(width), nm(length)
    capm = (x0 + 200, y0 + 3000, x0 + 200 + w, y0 + 3000 + l)
    c.box("capm", *capm)
    c.box("met3", capm[0] - 200, capm[1] - 200, capm[2] + 200, capm[3] + 200)
    c.box("met4", capm[0] + 195, capm[1] + 195, capm[2] - 195, capm[3] - 195)
    c.cuts("via3", capm[0] + 300, capm[1] + 300, capm[2] - 300, capm[3] - 300, 200, 600)

    # bottom plate down the left, top plate through met4 to a met3 stub on the right
    c.box("met3", x0, y0, x0 + 1000, capm[1])
    tap_x = capm[2] - 1500
    c.box("met4", tap_x - 500, y0 + 300, tap_x + 500, capm[1] + 400)
    c.cuts("via3", tap_x - 300, y0 + 400, tap_x + 300, y0 + 1000, 200, 200)
    c.box("met3", tap_x - 400, y0, tap_x + 400, y0 + 1200)
    pins = [Pin(x0 + 500, y0, bottom_net, "met3"), Pin(tap_x, y0, top_net, "met3")]
    return pins, capm[2] + 200, capm[3] + 200


TRACK_WIDTH = 340
TRACK_PITCH = 620


# Nets whose track goes nearest the transistors. z is the mirror's gate, a node of
# some 300 kOhm, where each femtofarad of stub costs about 0.04 degrees of well phase.
LOW_TRACKS = ["z"]


def channel_levels(pins):
    """First-fit packing of the nets' spans onto track levels, LOW_TRACKS first and the rest by left edge."""
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    spans = sorted((min(p.x for p in group) - 400, max(p.x for p in group) + 400, net) for net, group in nets.items())
    levels, track = [], {}
    for left, right, net in sorted(spans, key=lambda span: (span[2] not in LOW_TRACKS, span[0])):
        for k, used in enumerate(levels):
            if all(left > end + 300 or right < start - 300 for start, end in used):
                used.append((left, right))
                track[net] = k
                break
        else:
            levels.append([(left, right)])
            track[net] = len(levels) - 1
    return nets, spans, track


def channel(c, pins, y0):
    """Horizontal met2 tracks from y0 up, one a net and packed where the nets do not overlap.

    Pins below end on met1 stubs (via1), pins above on met3 stubs (via2)."""
    nets, spans, track = channel_levels(pins)
    top = y0 + (max(track.values()) + 1) * TRACK_PITCH
    for left, right, net in spans:
        yc = y0 + track[net] * TRACK_PITCH + TRACK_PITCH // 2
        c.box("met2", left, yc - TRACK_WIDTH // 2, right, yc + TRACK_WIDTH // 2)
        for pin in nets[net]:
            if pin.layer == "met1":
                c.box("met1", pin.x - 130, pin.y, pin.x + 130, yc + 160)
                c.box("via1", pin.x - 75, yc - 75, pin.x + 75, yc + 75)
            else:
                c.box("met3", pin.x - 165, yc - 165, pin.x + 165, pin.y)
                c.box("via2", pin.x - 100, yc - 100, pin.x + 100, yc + 100)
        if net in BULK_PORTS:
            c.label("met2_label", net, (left + right) // 2, yc)
    return top


def bulk_amp(layout):
    c = Cell(layout, "ferrule_bulk_amp")
    lower, upper_items = bulk_placement()

    # transistors, then the ratio bank turned over with its heads level with the gate contacts
    pins, x = [], 0
    lower_top = max(strip_top(strip) for kind, content in lower if kind != "bank" for strip in content)
    banks = []
    for kind, content in lower:
        if kind == "bank":
            banks.append((x, content))
            continue
        region_pins, right, _ = mos_region(c, kind, content, x, lower_top)
        pins += region_pins
        x = right + 1500
    for x, content in banks:
        bank = Cell(layout, "ferrule_bulk_amp_ratio")
        bank_pins, right, _ = res_bank(bank, content, 0, 0, "met1")
        c.cell.insert(db.CellInstArray(bank.cell.cell_index(), db.Trans(db.Trans.M0, x, lower_top)))
        for pin in bank_pins:
            pins.append(Pin(x + pin.x, lower_top - pin.y, pin.net, "met1"))

    channel_y = lower_top + 1000
    upper = Cell(layout, "ferrule_bulk_amp_upper")
    upper_pins, x = [], 0
    for kind, content in upper_items:
        if kind == "mim":
            item_pins, right, _ = mim(upper, x, 0)
        else:
            item_pins, right, _ = res_bank(upper, content, x, 0, "met3")
        upper_pins += item_pins
        x = right + 2000
    _, _, track = channel_levels(pins + upper_pins)
    upper_y = channel_y + (max(track.values()) + 1) * TRACK_PITCH + 1000
    c.cell.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(0, upper_y)))
    for pin in upper_pins:
        pin.y += upper_y
    channel(c, pins + upper_pins, channel_y)
    return c.cell


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)


def picture(gds, png):
    """A small overview of the core, run inside klayout -zz where pya has a LayoutView."""
    import pya

    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 600)


LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if "png" in globals():
        picture(OUT / "core.gds", ROOT / png)  # noqa: F821, defined by klayout -rd png=...
        return 0

    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    pass_cell = pass_array(layout)
    write(pass_cell, OUT / "ferrule_pass.gds")
    bulk_cell = bulk_amp(layout)
    write(bulk_cell, OUT / "ferrule_bulk_amp.gds")

    core = layout.create_cell("core")
    core.insert(db.CellInstArray(pass_cell.cell_index(), db.Trans(0, 0)))
    core.insert(db.CellInstArray(bulk_cell.cell_index(), db.Trans(nm(60), 0)))
    write(core, OUT / "core.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
