#!/usr/bin/env python3
"""ferrule_pass: the pass array, 100 fingers in one well ringed by its tap, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (  # noqa: E402
    END_DIFF, GATE_L, GATE_PITCH, GATE_W, LICON, LICON_SPACE, MCON, MCON_SPACE, STRAP_GAP, VIA1, VIA1_SPACE, VIA2,
    VIA2_SPACE, Cell, ring_cuts, run_alone,
)

# Fingers of the schematic (100 of W 30 um in four 7.5 um gates) are drawn as
# 400 gates in four rows of 100, each row with a dummy gate at both ends, so
# the eight dummy gates equal the schematic's two dummy fingers.
PASS_ROWS = 4
PASS_GATES_PER_ROW = 100
ROW_PITCH = 10500       # 3 um between rows for the gate bar, dummy heads and a well tap
TAP_WIDTH = 410

# Current density, from the kit's technology LEF (average, Tj 90 C): met1 and
# met2 2.8 mA/um, met3 6.8 mA/um, via1 0.29 mA and via2 0.48 mA a cut. The 10 mA
# leaves the array on 4 um met3 buses (27 mA). A row carries 2.5 mA on 3.25 um
# met2 straps (9.1 mA), and each source or drain stripe 50 uA.
PASS_BUS = 4000
PASS_COLUMNS = 8
PASS_COLUMN_WIDTH = 4000


def draw(layout):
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
    ring_cuts(c, ring, TAP_WIDTH, metal=True)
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
    ring_cuts(c, guard, TAP_WIDTH, metal=True)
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


if __name__ == "__main__":
    sys.exit(run_alone(draw))
