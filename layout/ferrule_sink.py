#!/usr/bin/env python3
"""ferrule_sink: the test load sink, seven matched segments over its logic and bias leg, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402
from draw import (LICON, LICON_SPACE, MCON, MCON_SPACE, TRACK_PITCH, VIA1, VIA1_SPACE, VIA2, VIA2_SPACE,  # noqa: E402
                  Block, Cell, Pin, channel, channel_height, mos_region, run_alone, strip_top, tap_row)

# Logic and bias leg: name, (type, drain, gate, source, W um, L um, fingers)
SINK_MOS = {
    "in0n": ("n", "bit0_b", "sink0", "vss", 0.42, 0.35, 1),
    "in0p": ("p", "bit0_b", "sink0", "vin", 0.84, 0.35, 1),
    "in1n": ("n", "bit1_b", "sink1", "vss", 0.42, 0.35, 1),
    "in1p": ("p", "bit1_b", "sink1", "vin", 0.84, 0.35, 1),
    "in2n": ("n", "bit2_b", "sink2", "vss", 0.42, 0.35, 1),
    "in2p": ("p", "bit2_b", "sink2", "vin", 0.84, 0.35, 1),
    "drv0n": ("n", "bit0", "bit0_b", "vss", 2, 0.5, 1),
    "drv0p": ("p", "bit0", "bit0_b", "vin", 4, 0.5, 1),
    "drv1n": ("n", "bit1", "bit1_b", "vss", 2, 0.5, 1),
    "drv1p": ("p", "bit1", "bit1_b", "vin", 4, 0.5, 1),
    "drv2n": ("n", "bit2", "bit2_b", "vss", 2, 0.5, 1),
    "drv2p": ("p", "bit2", "bit2_b", "vin", 4, 0.5, 1),
    "or0n": ("n", "enable", "bit0_b", "or1", 1.26, 0.35, 1),
    "or1n": ("n", "or1", "bit1_b", "or2", 1.26, 0.35, 1),
    "or2n": ("n", "or2", "bit2_b", "vss", 1.26, 0.35, 1),
    "or0p": ("p", "enable", "bit0_b", "vin", 0.84, 0.35, 1),
    "or1p": ("p", "enable", "bit1_b", "vin", 0.84, 0.35, 1),
    "or2p": ("p", "enable", "bit2_b", "vin", 0.84, 0.35, 1),
    "enbn": ("n", "enable_b", "enable", "vss", 0.42, 0.35, 1),
    "enbp": ("p", "enable_b", "enable", "vin", 0.84, 0.35, 1),
    "copy1": ("n", "copy", "nbias", "vss", 4, 2, 1),
    "copy2": ("n", "copy", "nbias", "vss", 4, 2, 1),
    "leg": ("n", "pleg", "enable", "copy", 1, 0.35, 1),
    "pleg_off": ("p", "pleg", "enable", "vin", 1, 0.35, 1),
    "gate_off": ("n", "gate", "enable_b", "vss", 1, 0.35, 1),
}
for _k in range(1, 5):
    SINK_MOS[f"pdiode{_k}"] = ("p", "pleg", "pleg", "vin", 4, 2, 1)
for _k in range(1, 21):
    SINK_MOS[f"pmirror{_k}"] = ("p", "gate", "pleg", "vin", 4, 2, 1)

SINK_PORTS = ["vout", "vss", "sink0", "sink1", "sink2", "nbias", "vin"]
BLOCK = Block("ferrule_sink", SINK_MOS, ports=SINK_PORTS)

# Segment array. Each segment is a switch of four 10 um gates over 100 mirror
# fingers in five rows of 20; left to right the segments are bits 2 1 2 0 2 1 2,
# and the four diode fingers sit in pairs at both ends of bit 0's middle row.
ORDER = [2, 1, 2, 0, 2, 1, 2]
FINGER_W, FINGER_L = 1500, 500
FINGER_PITCH = FINGER_L + 330
ROW_FINGERS, ROWS = 20, 5
ROW_PITCH = 2800
SWITCH_W, SWITCH_L, SWITCH_GATES = 10000, 150, 4
STRAP = 800             # met3 verticals of mid and vss in every segment
SIDE = 4400             # left of the segments, where bit0 to bit2 and gate come down
BUS = 3000              # vss and vout buses, met3, 20 mA each at 6.8 mA/um

# straps over a mirror row, met2, above its lower edge
VSS_STRAP = (100, 650)
MID_STRAP = (850, 1400)


def finger_row(c, x0, y0, columns, gates, straps):
    """A row of vertical gates on one diffusion, gate line along a poly bar above it.

    columns are the nets between and beside the gates; a gate of None is a dummy
    tied to the columns on both sides by a head below. straps gives the met2
    stripe (bottom, top above y0) that takes each net's columns through via1.
    Returns the column centres and the ends of the poly bar."""
    width, length = FINGER_W, FINGER_L
    gate_x = [x0 + 310 + i * FINGER_PITCH for i in range(len(gates))]
    column_x = [x0 + 145] + [g + length + 165 for g in gate_x]
    right = column_x[-1] + 145
    c.box("diff", x0, y0, right, y0 + width)
    c.box("nsdm", x0 - 125, y0 - 125, right + 125, y0 + width + 125)

    # source and drain columns; a column that only ties a dummy needs no metal
    for j, (x, net) in enumerate(zip(column_x, columns)):
        c.box("li", x - 85, y0 - 20, x + 85, y0 + width + 20)
        c.cuts("licon", x - 85, y0 + 60, x + 85, y0 + width - 60, LICON, LICON_SPACE)
        outer = (j == 0 and gates[0] is None) or (j == len(gates) and gates[-1] is None)
        if outer:
            continue
        c.cuts("mcon", x - 85, y0 + 60, x + 85, y0 + width - 60, MCON, MCON_SPACE)
        top = y0 + width + 455 if net == "gate" else y0 + width
        c.box("met1", x - 130, y0, x + 130, top)
        if net in straps:
            low, high = straps[net]
            c.cuts("via1", x - 75, y0 + low + 85, x + 75, y0 + high - 85, VIA1, VIA1_SPACE)

    live = [g for g, net in zip(gate_x, gates) if net]
    for k, (g, net) in enumerate(zip(gate_x, gates)):
        if net:
            c.box("poly", g, y0 - 130, g + length, y0 + width + 135)
            continue
        centre = g + length // 2
        c.box("poly", g, y0 - 135, g + length, y0 + width + 130)
        c.box("poly", centre - 250, y0 - 485, centre + 250, y0 - 135)
        c.box("licon", centre - 85, y0 - 405, centre + 85, y0 - 235)
        c.box("npc", centre - 270, y0 - 505, centre + 270, y0 - 135)
        left, right_column = column_x[k], column_x[k + 1]
        c.box("li", left - 85, y0 - 405, right_column + 85, y0 - 235)
        c.box("li", left - 85, y0 - 405, left + 85, y0)
        c.box("li", right_column - 85, y0 - 405, right_column + 85, y0)

    # poly bar over the live gates, contacted along its length
    bar = (live[0], live[-1] + length)
    c.box("poly", bar[0], y0 + width + 135, bar[1], y0 + width + 485)
    c.box("npc", bar[0] - 20, y0 + width + 125, bar[1] + 20, y0 + width + 495)
    c.box("li", bar[0], y0 + width + 225, bar[1], y0 + width + 395)
    c.cuts("licon", bar[0] + 120, y0 + width + 225, bar[1] - 120, y0 + width + 395, LICON, 330)
    c.cuts("mcon", bar[0] + 120, y0 + width + 225, bar[1] - 120, y0 + width + 395, MCON, 330)
    return column_x, bar


def gate_line(c, x1, x2, y0):
    """met1 along a row's poly bar, y0 the row's lower edge."""
    c.box("met1", x1, y0 + FINGER_W + 165, x2, y0 + FINGER_W + 455)


def tap_strip(c, x1, x2, y, drops):
    """p-tap in li from x1 to x2, 410 nm high, tied up to the vss verticals at drops (x, x + STRAP)."""
    tap_row(c, "psdm", x1, x2, y)
    for x in drops:
        c.cuts("mcon", x, y, x + STRAP, y + 410, MCON, MCON_SPACE, 120)
        c.box("met1", x, y + 60, x + STRAP, y + 350)
        c.cuts("via1", x, y + 60, x + STRAP, y + 350, VIA1, VIA1_SPACE, 70)
        c.box("met2", x, y + 60, x + STRAP, y + 350)
        c.cuts("via2", x, y + 60, x + STRAP, y + 350, VIA2, VIA2_SPACE, 45)


def switch(c, x0, y0, bit_y):
    """The segment switch with its gates horizontal, drain stripes vout and source stripes mid.

    The mid stripes end on a met1 comb at the left, over the segment's mid vertical;
    the vout stripes go up through a met2 plate to met3. The gate bar at the right
    drops in met1 to the bit's track at bit_y. Returns the comb's box and the right edge."""
    length, pitch = SWITCH_L, SWITCH_L + 330
    x1 = x0 + SWITCH_W
    gate_y = [y0 + 310 + i * pitch for i in range(SWITCH_GATES)]
    column_y = [y0 + 145] + [g + length + 165 for g in gate_y]
    y1 = column_y[-1] + 145
    c.box("diff", x0, y0, x1, y1)
    c.box("nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    comb = (x0 - 1500, column_y[0] - 145, x0 - 1500 + STRAP, column_y[-1] + 145)
    for j, y in enumerate(column_y):
        c.box("li", x0 - 20, y - 85, x1 + 20, y + 85)
        c.cuts("licon", x0 + 60, y - 85, x1 - 60, y + 85, LICON, LICON_SPACE)
        c.cuts("mcon", x0 + 60, y - 85, x1 - 60, y + 85, MCON, MCON_SPACE)
        if j % 2 == 0:
            c.box("met1", comb[0], y - 145, x1, y + 145)
        else:
            c.box("met1", x0, y - 145, x1, y + 145)
            c.cuts("via1", x0 + 100, y - 145, x1 - 100, y + 145, VIA1, VIA1_SPACE, 70)
    for g in gate_y:
        c.box("poly", x0 - 130, g, x1 + 135, g + length)

    # gate bar and its drop to the bit track
    c.box("poly", x1 + 135, gate_y[0], x1 + 485, gate_y[-1] + length)
    c.box("npc", x1 + 125, gate_y[0] - 100, x1 + 495, gate_y[-1] + length + 100)
    c.box("li", x1 + 225, gate_y[0], x1 + 395, gate_y[-1] + length)
    c.cuts("licon", x1 + 225, gate_y[0] + 80, x1 + 395, gate_y[-1] + length - 80, LICON, LICON_SPACE)
    c.cuts("mcon", x1 + 225, gate_y[0] + 80, x1 + 395, gate_y[-1] + length - 80, MCON, MCON_SPACE)
    c.box("met1", x1 + 165, bit_y - 170, x1 + 455, gate_y[-1] + length)
    c.box("via1", x1 + 235, bit_y - 75, x1 + 385, bit_y + 75)

    # mid comb down to met3, vout plate up to met3
    c.box("met1", *comb)
    c.cuts("via1", *comb, VIA1, VIA1_SPACE, 85)
    c.box("met2", *comb)
    c.cuts("via2", *comb, VIA2, VIA2_SPACE, 85)
    c.box("met2", x0, y0, x1, y1)
    c.cuts("via2", x0, y0, x1, y1, VIA2, VIA2_SPACE, 100)
    return comb, x1 + 455, y1


def segment_rows(bit):
    """Offset, columns and gates of each mirror row of one segment.

    Bit 0's middle row holds the diode pairs, dummy, two diodes, 20 fingers, two diodes,
    dummy, so its other rows are moved in by two fingers to stay centred."""
    plain = ["vss", "vss"] + ["mid", "vss"] * (ROW_FINGERS // 2) + ["vss"]
    plain_gates = [None] + ["gate"] * ROW_FINGERS + [None]
    rows = []
    for r in range(ROWS):
        if bit == 0 and r == ROWS // 2:
            columns = ["vss", "vss", "gate"] + ["vss", "mid"] * (ROW_FINGERS // 2) + ["vss", "gate", "vss", "vss"]
            rows.append((0, columns, [None] + ["gate"] * (ROW_FINGERS + 4) + [None]))
        else:
            rows.append((2 * FINGER_PITCH if bit == 0 else 0, plain, plain_gates))
    return rows


def array(layout):
    """The seven segments between the vss bus below and the vout bus above.

    Returns the cell, its pins on the lower edge (met3), that edge's y and the buses' labels."""
    c = Cell(layout, BLOCK.name + "_array")
    pins = []
    row_y = [r * ROW_PITCH for r in range(ROWS)]
    top_row = row_y[-1] + FINGER_W + 495
    tap_low, tap_high = -1300, top_row + 500
    gate_bus = (-2050, -1650)
    bus_low = (gate_bus[0] - 350 - BUS, gate_bus[0] - 350)
    bit_y = {bit: tap_high + 410 + 420 + 170 + level * TRACK_PITCH for level, bit in enumerate((0, 1, 2))}
    switch_y = bit_y[2] + 170 + 700
    side = {"gate": 300, 0: 1300, 1: 2300, 2: 3300}

    x = SIDE + 400
    drops, bit_ends = [], {0: [], 1: [], 2: []}
    for bit in ORDER:
        mid_x, row_x = x, x + 1000
        spine = (x + 200, x + 500)

        # mirror rows, each with its straps and gate line
        last_right, vss_straps = row_x, []
        for y0, (offset, columns, gates) in zip(row_y, segment_rows(bit)):
            column_x, bar = finger_row(c, row_x + offset, y0, columns, gates, {"vss": VSS_STRAP, "mid": MID_STRAP})
            last_right = max(last_right, column_x[-1] + 145)
            mid_columns = [cx for cx, net in zip(column_x, columns) if net == "mid"]
            vss_columns = [cx for cx, net in zip(column_x, columns) if net == "vss"]
            gate_line(c, spine[0], bar[1], y0)
            c.box("met2", mid_x, y0 + MID_STRAP[0], mid_columns[-1] + 130, y0 + MID_STRAP[1])
            c.cuts("via2", mid_x, y0 + MID_STRAP[0], mid_x + STRAP, y0 + MID_STRAP[1], VIA2, VIA2_SPACE, 85)
            vss_straps.append((vss_columns[1] - 130, y0 + VSS_STRAP[0], y0 + VSS_STRAP[1]))
        vss_x = last_right + 400
        for left, low, high in vss_straps:
            c.box("met2", left, low, vss_x + STRAP, high)
            c.cuts("via2", vss_x, low, vss_x + STRAP, high, VIA2, VIA2_SPACE, 85)

        # gate spine, mid and vss verticals, switch
        c.box("met1", spine[0], gate_bus[0], spine[1], row_y[-1] + FINGER_W + 455)
        c.box("via1", spine[0] + 75, gate_bus[0] + 125, spine[0] + 225, gate_bus[0] + 275)
        c.box("met3", vss_x, bus_low[1] - 100, vss_x + STRAP, tap_high + 410)
        drops.append(vss_x)
        comb, switch_right, switch_top = switch(c, x + 1500, switch_y, bit_y[bit])
        c.box("met3", mid_x, row_y[0] + MID_STRAP[0], mid_x + STRAP, comb[3])
        c.box("met3", x + 1500, switch_y, x + 1500 + SWITCH_W, switch_top + 600)
        bit_ends[bit].append(switch_right)
        x = vss_x + STRAP + 400
    right = x - 400

    # taps, gate bus, bit tracks
    tap_strip(c, 0, right, tap_low, drops)
    tap_strip(c, 0, right, tap_high, drops)
    c.box("met2", side["gate"], gate_bus[0], x, gate_bus[1])
    c.box("met3", side["gate"], bus_low[0], side["gate"] + 600, gate_bus[1])
    c.cuts("via2", side["gate"], gate_bus[0], side["gate"] + 600, gate_bus[1], VIA2, VIA2_SPACE, 65)
    pins.append(Pin(side["gate"] + 300, bus_low[0], "gate", "met3"))
    for bit in (0, 1, 2):
        y = bit_y[bit]
        c.box("met2", side[bit], y - 170, max(bit_ends[bit]) + 100, y + 170)
        c.box("met3", side[bit], bus_low[0], side[bit] + 600, y + 170)
        c.cuts("via2", side[bit], y - 170, side[bit] + 600, y + 170, VIA2, VIA2_SPACE, 65)
        pins.append(Pin(side[bit] + 300, bus_low[0], f"bit{bit}", "met3"))

    # buses
    vout_low = switch_top + 600
    c.box("met3", SIDE, bus_low[0], right, bus_low[1])
    c.box("met3", 0, vout_low, right, vout_low + BUS)
    pins.append(Pin(SIDE + 600, bus_low[0], "vss", "met3"))
    labels = [("vss", (SIDE + right) // 2, (bus_low[0] + bus_low[1]) // 2), ("vout", right // 2, vout_low + BUS // 2)]
    return c, pins, bus_low[0], labels


def draw(layout):
    c = Cell(layout, BLOCK.name)
    logic_n = ["drv0n", "drv1n", "drv2n", "in0n", "in1n", "in2n", "or0n", "or1n", "or2n", "enbn", "leg", "gate_off"]
    logic_p = ["drv0p", "drv1p", "drv2p", "in0p", "in1p", "in2p", "or0p", "or1p", "or2p", "enbp", "pleg_off"]
    # pdiode between the two halves of pmirror, so the 10 to 50 ratio shares a centroid
    mirror = [f"pmirror{k}" for k in range(1, 11)] + [f"pdiode{k}" for k in range(1, 5)] + [f"pmirror{k}" for k in range(11, 21)]
    lower = [
        ("n", [[name] for name in logic_n] + [["copy1", "copy2"]]),
        ("p", [[name] for name in logic_p] + [mirror]),
    ]

    pins, x = [], 0
    lower_top = max(strip_top(BLOCK, strip) for _, strips in lower for strip in strips)
    for kind, strips in lower:
        region_pins, right, _ = mos_region(c, BLOCK, kind, strips, x, lower_top)
        pins += region_pins
        x = right + 1500

    upper, upper_pins, bottom, labels = array(layout)
    channel_y = lower_top + 1000
    upper_y = channel_y + channel_height(pins + upper_pins, BLOCK.low_tracks) + 1000
    c.cell.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(0, upper_y - bottom)))
    for pin in upper_pins:
        pin.y = upper_y
    for net, lx, ly in labels:
        c.label("met3_label", net, lx, ly - bottom + upper_y)
    channel(c, BLOCK, pins + upper_pins, channel_y)
    return c.cell


if __name__ == "__main__":
    sys.exit(run_alone(draw))
