#!/usr/bin/env python3
"""ferrule: the hard macro, its nine drawn blocks placed and strapped, into build/layout/ferrule.gds and .lef."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402
from draw import LAYERS, OUT, Cell, new_layout, save as save_block  # noqa: E402

# The schematic's ports, in its order, which the pins keep from west to east on the south edge
PORTS = ["vin", "vss", "vout", "vref", "ibias", "trim0", "trim1", "bulk_off", "sink0", "sink1", "sink2", "pgood"]

# Orientations: R0, R180, MY (mirrored east to west), M135 (turned so that the
# divider's channel faces west with its fb tap near the top)
ORIENT = {"R0": db.Trans.R0, "R180": db.Trans.R180, "MY": db.Trans.M90, "M135": db.Trans.M135}

# Cuts and their enclosures, nm: (cut, space, enclosure below, enclosure above)
VIAS = {
    "via1": (150, 170, 85, 85),
    "via2": (200, 200, 85, 65),
    "via3": (200, 200, 90, 65),
    "via4": (800, 800, 190, 310),
}
ACROSS = {"via1": 55, "via2": 40}
STACK = ["met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}
SPACE = {"met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}
# Pads of a stack, square, wide enough for the cuts above and below and for the least area of met3 and met4
PAD = {"met2": 400, "met3": 500, "met4": 1200, "met5": 1600}

# Current density from the kit's technology LEF (average, Tj 90 C): met3 and met4
# 6.8 mA/um, met5 10.17 mA/um, via3 0.48 mA and via4 2.49 mA a cut. The supply
# straps carry the highest short-circuit current of the crossings, 62 mA.
SHORT_CURRENT_MA = 62
DENSITY_MA_UM = {"met3": 6.8, "met4": 6.8, "met5": 10.17}
CUT_MA = {"via3": 0.48, "via4": 2.49}
POWER = 10000           # met4 supply columns, 68 mA
POWER_TRUNK = 6600      # met5 supply trunk, 67 mA
SIGNAL = 600            # met4 columns of the signal nets
PIN_DEPTH = 2000
PIN = 1000              # signal pins, widened from their columns
SINK_TRUNK = 4800       # met5 return of the test sink along the south edge
SINK_MA = 8.75
TRUNK = 1600            # met5 trunks, its least width


def power_width(layer):
    """Least strap width (nm) on layer for the short-circuit current."""
    return int(SHORT_CURRENT_MA / DENSITY_MA_UM[layer] * 1000) // 5 * 5 + 5


class Placed:
    def __init__(self, name, cell, trans):
        self.name, self.cell, self.trans = name, cell, trans
        self.box = cell.bbox().transformed(trans)
        self.merged = {}

    def shapes(self, layer):
        """The block's merged shapes on a drawing layer, in macro coordinates, merged once a layer."""
        if layer not in self.merged:
            index = self.cell.layout().find_layer(*LAYERS[layer])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.merged[layer] = region.merged().transformed(self.trans)
        return self.merged[layer].dup()

    def port(self, net, layers=("met1", "met2", "met3")):
        """The polygon under the block's label for net, the label's layer and place."""
        layout = self.cell.layout()
        for layer in layers:
            index = layout.find_layer(*LAYERS[f"{layer}_label"])
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text.string == net:
                    point = self.trans * db.Point(shape.text.x, shape.text.y)
                    for polygon in self.shapes(layer).each():
                        if polygon.inside(point):
                            return polygon, layer, point
        raise ValueError(f"{self.name} has no label {net}")


class Macro:
    def __init__(self, layout):
        self.c = Cell(layout, "ferrule")
        self.blocks = {}
        self.nets = {}          # (layer, net) -> Region of the macro's own metal
        self.pins = []

    # --- placement -------------------------------------------------------

    def place(self, name, cell, orient, x, y):
        """The block with the lower left corner of its box at (x, y)."""
        turned = db.Trans(ORIENT[orient], db.Vector(0, 0))
        box = cell.bbox().transformed(turned)
        trans = db.Trans(ORIENT[orient], db.Vector(x - box.left, y - box.bottom))
        self.c.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        self.blocks[name] = Placed(name, cell, trans)
        return self.blocks[name]

    # --- drawing ---------------------------------------------------------

    def box(self, net, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.c.box(layer, left, bottom, right, top)
        if layer in SPACE:
            self.nets.setdefault((layer, net), db.Region()).insert(db.Box(left, bottom, right, top))

    def field(self, layer, box):
        """Cuts over box, the overlap of the metals below and above, kept their enclosures in; returns their count."""
        size, space, below, above = VIAS[layer]
        inner = box.enlarged(-max(below, above), -max(below, above))
        self.c.cuts(layer, inner.left, inner.bottom, inner.right, inner.top, size, space)
        pitch = size + space
        return ((inner.width() - size) // pitch + 1) * ((inner.height() - size) // pitch + 1)

    def stack(self, net, x, y, low, high):
        """Cuts and pads from layer low (the port's own metal, which gets no pad) up to layer high, centred at (x, y)."""
        for layer in STACK[STACK.index(low):STACK.index(high)]:
            cut = CUT_ABOVE[layer]
            half = VIAS[cut][0] // 2
            self.c.box(cut, x - half, y - half, x + half, y + half)
            upper = STACK[STACK.index(layer) + 1]
            pad = (SIGNAL if upper == "met4" and high == "met4" else PAD[upper]) // 2
            self.box(net, upper, x - pad, y - pad, x + pad, y + pad)

    def plate(self, net, x1, y1, x2, y2, below):
        """A met4 plate, joined by via3 wherever it lies over below, a polygon of a block's met3."""
        self.box(net, "met4", x1, y1, x2, y2)
        size, space, enclosure, _ = VIAS["via3"]
        inside = (db.Region(below) & db.Region(db.Box(x1, y1, x2, y2))).sized(-enclosure)
        pitch = size + space
        box = inside.bbox()
        count = 0
        for x in range(box.left, box.right - size + 1, pitch):
            for y in range(box.bottom, box.top - size + 1, pitch):
                cut = db.Box(x, y, x + size, y + size)
                if (db.Region(cut) - inside).is_empty():
                    self.c.box("via3", x, y, x + size, y + size)
                    count += 1
        return count

    def column(self, net, x, y1, y2, width=SIGNAL):
        """A met4 column between two heights."""
        self.box(net, "met4", x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)

    def trunk(self, net, y, x1, x2, width=TRUNK):
        """A met5 trunk between two places, with room for the via4 at each end."""
        reach = VIAS["via4"][0] // 2 + VIAS["via4"][3]
        self.box(net, "met5", min(x1, x2) - reach, y - width // 2, max(x1, x2) + reach, y + width // 2)

    def drop(self, net, x, y):
        """A via4 between a met4 column and a met5 trunk."""
        self.box(net, "met4", x - PAD["met4"] // 2, y - PAD["met4"] // 2, x + PAD["met4"] // 2, y + PAD["met4"] // 2)
        self.stack(net, x, y, "met4", "met5")

    def path(self, net, points):
        """Columns and trunks through the points in turn, the first leg north or south, a via4 at each corner."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 == x2:
                self.column(net, x1, y1, y2)
            elif y1 == y2:
                self.trunk(net, y1, x1, x2)
            else:
                raise ValueError(f"{net}: a leg from {(x1, y1)} to {(x2, y2)} is not straight")
        for (x1, y1), (x2, y2), (x3, y3) in zip(points, points[1:], points[2:]):
            if (x1 == x2) != (x2 == x3):
                self.drop(net, x2, y2)

    def pin(self, net, x, width):
        """The pin at the south edge, on the met4 that reaches it."""
        self.box(net, "met4", x - width // 2, 0, x + width // 2, PIN_DEPTH)
        self.c.label("met4_label", net, x, PIN_DEPTH // 2)
        self.pins.append((net, db.Box(x - width // 2, 0, x + width // 2, PIN_DEPTH)))

    # --- reaching a block's port ------------------------------------------

    def reach(self, net, block, port, exit, near, top="met4", line=None, layers=("met1", "met2", "met3")):
        """A stack from the block's port up to top, nearest to near along the port; returns (x, y).

        Each pad keeps its spacing from the block's own metal on its layer, and a
        met4 column from there to the block's edge towards exit (north, south or none)
        keeps clear of the block's met4."""
        placed = self.blocks[block]
        polygon, layer, label = placed.port(port, layers)
        box = polygon.bbox()
        layers = STACK[STACK.index(layer) + 1:STACK.index(top) + 1]
        obstacles = {name: placed.shapes(name) for name in layers}
        port_region = db.Region(polygon)
        if line:
            axis, fixed = line
            span = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
            candidates = [(v, fixed) if axis == "x" else (fixed, v) for v in range(span[0], span[1] + 1, 5)]
            candidates.sort(key=lambda point: abs(point[0 if axis == "x" else 1] - near))
        elif box.width() >= box.height():
            y = (box.bottom + box.top) // 2 if box.height() < 2000 else label.y
            candidates = [(x, y) for x in range(box.left, box.right + 1, 5)]
            candidates.sort(key=lambda point: abs(point[0] - near))
        else:
            x = (box.left + box.right) // 2 if box.width() < 2000 else label.x
            candidates = [(x, y) for y in range(box.bottom, box.top + 1, 5)]
            candidates.sort(key=lambda point: abs(point[1] - near))
        for x, y in candidates:
            along = "y" if (line and line[0] == "y") or (not line and box.width() < box.height()) else "x"
            if self.clear(placed, port_region, obstacles, layer, layers, x, y, exit, along):
                self.stack(net, x, y, layer, top)
                return x, y
        raise ValueError(f"no clear place on {block}.{port} towards {exit} near {near}")

    def clear(self, placed, port_region, obstacles, layer, layers, x, y, exit, along):
        # the port encloses its cut by the long rule along its length and the short one across it
        size, _, below, _ = VIAS[CUT_ABOVE[layer]]
        across = ACROSS[CUT_ABOVE[layer]]
        dx, dy = (below, across) if along == "x" else (across, below)
        cut = db.Box(x - size // 2 - dx, y - size // 2 - dy, x + size // 2 + dx, y + size // 2 + dy)
        if not (db.Region(cut) - port_region).is_empty():
            return False
        for name in layers:
            half = max(PAD[name], SIGNAL if name == "met4" else 0) // 2
            keep = db.Box(x - half, y - half, x + half, y + half).enlarged(SPACE[name], SPACE[name])
            if obstacles[name].interacting(db.Region(keep)).count():
                return False
        if "met4" in layers and exit:
            edge = placed.box.top if exit == "north" else placed.box.bottom
            run = db.Box(x - SIGNAL // 2, min(y, edge), x + SIGNAL // 2, max(y, edge))
            if obstacles["met4"].interacting(db.Region(run.enlarged(300, 300))).count():
                return False
        return True

    def blocks_region(self, layer, exclude=None):
        region = db.Region()
        for name, placed in self.blocks.items():
            if name != exclude:
                region += placed.shapes(layer)
        return region

    # --- checks ----------------------------------------------------------

    def check(self):
        """Spacing between the macro's own nets on each layer, and against the blocks' met4 and met5."""
        for layer in ("met3", "met4", "met5"):
            nets = [(net, region.merged()) for (name, net), region in self.nets.items() if name == layer]
            for i, (net_a, a) in enumerate(nets):
                for net_b, b in nets[i + 1:]:
                    grown_a, grown_b = a.sized(SPACE[layer] // 2 - 1), b.sized(SPACE[layer] // 2 - 1)
                    if net_a != net_b and not (grown_a & grown_b).is_empty():
                        raise ValueError(f"{layer}: {net_a} and {net_b} meet near {(grown_a & grown_b).bbox()}")
        for layer in ("met4", "met5"):
            own = db.Region()
            for (name, net), region in self.nets.items():
                if name == layer:
                    own += region
            theirs = self.blocks_region(layer)
            meet = own.sized(SPACE[layer] - 1) & theirs
            if not meet.is_empty():
                raise ValueError(f"{layer}: the macro's metal meets a block's near {meet.bbox()}")


# Rows from south to north, nm: the pins' margin with three trunks, pgood, the sink
# with the minimum load, the limit, pass array and amplifier with the driver over it,
# then the bulk amplifier. A strip at the west carries vin to its pin.
GAP = 4000
WEST = 16000
ROW_GAP = 6000
DRIVER_OFFSET = 20000


def floorplan(m, cells):
    row0 = 12000
    row1 = row0 + cells["ferrule_pgood"].bbox().height() + ROW_GAP
    m.place("minload", cells["ferrule_minload"], "MY", WEST, row1)
    sink = m.place("sink", cells["ferrule_sink"], "R0", m.blocks["minload"].box.right + GAP, row1)
    m.place("pgood", cells["ferrule_pgood"], "MY", sink.box.right - cells["ferrule_pgood"].bbox().width(), row0)
    row2 = sink.box.top + ROW_GAP
    limit = m.place("limit", cells["ferrule_limit"], "MY", WEST, row2)
    passing = m.place("pass", cells["ferrule_pass"], "MY", limit.box.right + GAP, row2)
    ea = m.place("ea", cells["ferrule_ea"], "R0", passing.box.right + GAP, row2)
    # the driver turned over above the amplifier, so that the amplifier's output meets its input across the gap
    m.place("driver", cells["ferrule_driver"], "R180", ea.box.left + DRIVER_OFFSET, ea.box.top + GAP)
    m.place("bulk_amp", cells["ferrule_bulk_amp"], "R0", WEST, passing.box.top + 8000)
    height = cells["ferrule_divider"].bbox().transformed(db.Trans(db.Trans.M135)).height()
    # the divider at the east edge, its channel facing the quiet nets' columns beside the sink
    m.place("divider", cells["ferrule_divider"], "M135", sink.box.right + 6940, passing.box.top - height)


def um(value):
    return int(round(value * 200)) * 5


def carries(count, cut):
    assert count * CUT_MA[cut] >= SHORT_CURRENT_MA, f"{count} {cut} cuts carry less than {SHORT_CURRENT_MA} mA"


def power(m):
    """vin from its pin up the west strip to the pass array's source bus, vout from the drain bus down to its pin."""
    assert POWER >= power_width("met4") and POWER_TRUNK >= power_width("met5")
    passing = m.blocks["pass"]
    vin_bus = passing.port("vin", ("met3",))[0].bbox()
    vout_bus = passing.port("vout", ("met3",))[0].bbox()
    west = (WEST - POWER) // 2

    # source bus, plate and trunk, with the pass array's gate and well columns outside the plate
    top = vin_bus.top + 1000 + POWER_TRUNK
    plate = db.Box(vin_bus.left + 1700, vin_bus.top - 4000, vin_bus.right - 4200, top)
    carries(m.plate("vin", plate.left, plate.bottom, plate.right, plate.top, passing.port("vin", ("met3",))[0]), "via3")
    m.box("vin", "met5", west, top - POWER_TRUNK, vin_bus.right + 44000, top)
    carries(m.field("via4", db.Box(plate.left, top - POWER_TRUNK, plate.right, top)), "via4")

    # the pin's column, the trunk widened where it lands for enough via4
    m.box("vin", "met4", west, 0, west + POWER, top)
    m.box("vin", "met5", west, top - POWER, west + POWER, top)
    carries(m.field("via4", db.Box(west, top - POWER, west + POWER, top)), "via4")
    vin_trunk = top - POWER_TRUNK // 2

    # drain bus, plate and the column to the pin, through the sink's drain bar
    carries(m.plate("vout", vout_bus.left + 1700, vout_bus.bottom, vout_bus.right - 4200, vout_bus.bottom + 4000,
                    passing.port("vout", ("met3",))[0]), "via3")
    vout_x = vout_bus.left + 1700
    m.plate("vout", vout_x, 0, vout_x + POWER, vout_bus.bottom, m.blocks["sink"].port("vout", ("met3",))[0])
    return vin_trunk, vout_x + POWER // 2


def signals(m, vin_trunk, vout_x):
    """Every other strap, trunk and pin. Heights and places in um; each port is reached where its own block allows."""
    U = um
    blocks = m.blocks
    west = WEST // 2

    # vin: the bulk amplifier's straight onto the pass array's plate, the limit's and driver's
    # onto the trunk, and a second trunk south of the row for the small users
    x, y = m.reach("vin", "bulk_amp", "vin", "south", U(150))
    m.column("vin", x, y, vin_trunk)
    for block, near in (("limit", 70), ("driver", 203.8)):
        x, y = m.reach("vin", block, "vin", "north", U(near))
        m.path("vin", [(x, y), (x, vin_trunk)])
        m.drop("vin", x, vin_trunk)
    vin_south = U(93.2)
    m.trunk("vin", vin_south, west, U(225))
    m.drop("vin", west, vin_south)
    for block, port, exit, near in (("minload", "vin", "north", 93.5), ("ea", "vin", "south", 225)):
        x, y = m.reach("vin", block, port, exit, U(near))
        m.path("vin", [(x, y), (x, vin_south)])
        m.drop("vin", x, vin_south)
    x, y = m.reach("vin", "sink", "vin", None, U(213.5))
    pgood_x, pgood_y = m.reach("vin", "pgood", "vin", "north", U(225))
    m.path("vin", [(x, vin_south), (x, U(44.9)), (pgood_x, U(44.9)), (pgood_x, pgood_y)])
    m.drop("vin", x, vin_south)

    # vout: the limit and minimum load join on a trunk, the divider senses at the pin's column
    vout_trunk = U(90)
    limit_x, limit_y = m.reach("vout", "limit", "vout", "south", U(80.8))
    minload_x, minload_y = m.reach("vout", "minload", "vout", "north", U(85))
    m.path("vout", [(limit_x, limit_y), (limit_x, vout_trunk), (vout_x, vout_trunk)])
    m.path("vout", [(minload_x, minload_y), (minload_x, vout_trunk)])
    m.drop("vout", minload_x, vout_trunk)
    m.drop("vout", vout_x, vout_trunk)
    x, y = m.reach("vout", "divider", "vout", None, U(48.52), top="met5")
    m.trunk("vout", y, x, vout_x)
    m.drop("vout", vout_x, y)

    # vss: the sink's return on a strap of its own to the pin, the rest on the main column and trunk
    main = U(45)
    m.box("vss", "met4", main - POWER // 2, 0, main + POWER // 2, U(172))
    x, top = m.reach("vss", "bulk_amp", "vss", "south", main)
    m.column("vss", x, U(172), top)
    for block in ("minload", "limit"):
        m.reach("vss", block, "vss", None, main)
    vss_trunk = U(160)
    m.trunk("vss", vss_trunk, main, U(264.87))
    m.drop("vss", main, vss_trunk)
    for block, port, exit, near, line in (("pass", "vss", "north", 104.54, ("x", U(122.27))),
                                          ("driver", "vss", "north", 190.8, None), ("ea", "vss", "north", 175, None),
                                          ("divider", "vss", "north", 146, None)):
        x, y = m.reach("vss", block, port, exit, U(near), line=line)
        m.path("vss", [(x, y), (x, vss_trunk)])
        m.drop("vss", x, vss_trunk)
    sink = U(119)
    bar = blocks["sink"].port("vss", ("met3",))[0]
    bar_top = (db.Region(bar) & db.Region(db.Box(sink - 2000, 0, sink + 2000, U(300)))).bbox().top
    m.plate("vss", sink - 2000, 0, sink + 2000, bar_top, bar)
    m.reach("vss", "pgood", "vss", None, sink)
    m.box("vss", "met5", main - POWER // 2, 0, sink + 2000, SINK_TRUNK)
    for box in (db.Box(main - POWER // 2, 0, main + POWER // 2, SINK_TRUNK), db.Box(sink - 2000, 0, sink + 2000, SINK_TRUNK)):
        assert m.field("via4", box) * CUT_MA["via4"] >= SINK_MA

    # bulk: the amplifier straight down to the well ring, the limit's and minimum load's through the ring's west side
    x, y = m.reach("bulk", "bulk_amp", "bulk", "south", U(159.885))
    ring_x, ring_y = m.reach("bulk", "pass", "bulk", None, U(131), line=("y", x))
    m.column("bulk", x, ring_y, y)
    # the limit's well tap runs on met2 into the ring's west side, where the minimum load's joins it
    tap = blocks["limit"].port("bulk")[0].bbox()
    level = (tap.bottom + tap.top) // 2
    ring_x, _ = m.reach("bulk", "pass", "bulk", None, level, top="met2", line=("y", U(105.725)))
    m.box("bulk", "met2", tap.left, tap.bottom, ring_x, tap.top)
    join = U(101.2)
    m.stack("bulk", join, level, "met2", "met4")
    minload_x, minload_y = m.reach("bulk", "minload", "bulk", "north", U(95.76))
    m.path("bulk", [(join, level), (join, U(102)), (minload_x, U(102)), (minload_x, minload_y)])

    # gate: the spine west to the limit on a trunk, east to the driver on met3 at its gate track's height
    track = blocks["driver"].port("gate")[0].bbox()
    spine_x, spine_y = m.reach("gate", "pass", "gate", None, track.center().y, line=("y", U(158.18)))
    gate_trunk = U(106)
    m.path("gate", [(spine_x, spine_y), (spine_x, gate_trunk)])
    m.drop("gate", spine_x, gate_trunk)
    for port, near in (("gate", 86), ("sense_gate", 96.64)):
        x, y = m.reach("gate", "limit", port, "south", U(near))
        m.path("gate", [(x, y), (x, gate_trunk)])
        m.drop("gate", x, gate_trunk)
    m.trunk("gate", gate_trunk, U(86), spine_x)
    x, y = m.reach("gate", "driver", "gate", None, U(197), top="met3")
    assert y == spine_y, "the gate's met3 runs level from the spine to the driver"
    m.box("gate", "met3", spine_x - 250, spine_y - 250, x + 250, spine_y + 250)

    # ibias: the amplifier's and limit's on a trunk over the row, down the limit's side to the sink and the pin
    nbias_trunk = U(163.2)
    users = [m.reach("ibias", "bulk_amp", "nbias", "south", U(99.62)), m.reach("ibias", "limit", "nbias", "north", U(52.8)),
             m.reach("ibias", "ea", "nbias", "north", U(169.4))]
    for x, y in users:
        m.path("ibias", [(x, y), (x, nbias_trunk)])
        m.drop("ibias", x, nbias_trunk)
    m.trunk("ibias", nbias_trunk, min(x for x, _ in users), max(x for x, _ in users))
    sink_x, sink_y = m.reach("ibias", "sink", "nbias", None, U(131.66))
    side = U(102.8)
    m.path("ibias", [(side, nbias_trunk), (side, U(76)), (sink_x, U(76)), (sink_x, 0)])
    m.drop("ibias", side, nbias_trunk)
    x, y = m.reach("ibias", "pgood", "nbias", "south", U(245))
    m.path("ibias", [(x, y), (x, U(8.8)), (sink_x, U(8.8))])
    m.drop("ibias", sink_x, U(8.8))
    m.pin("ibias", sink_x, PIN)

    # quiet nets in the channel east of the amplifier
    x, y = m.reach("fb", "divider", "fb", None, U(124.12), top="met5")
    inn_x, inn_y = m.reach("fb", "ea", "inn", "north", U(209.2))
    m.path("fb", [(inn_x, inn_y), (inn_x, y), (x, y)])
    x, y = m.reach("pg_tap", "divider", "pg_tap", None, U(119.72), top="met5")
    inp_x, inp_y = m.reach("pg_tap", "pgood", "inp", "south", U(211.5))
    m.path("pg_tap", [(x, y), (U(259.5), y), (U(259.5), U(5.6)), (inp_x, U(5.6)), (inp_x, inp_y)])
    x, y = m.reach("vref", "ea", "inp", "north", U(212.5))
    inn_x, inn_y = m.reach("vref", "pgood", "inn", "south", U(209))
    m.path("vref", [(x, y), (x, U(115.3)), (U(257.5), U(115.3)), (U(257.5), SINK_TRUNK // 2), (U(125), SINK_TRUNK // 2),
                    (U(125), 0)])
    m.path("vref", [(inn_x, inn_y), (inn_x, SINK_TRUNK // 2)])
    m.drop("vref", inn_x, SINK_TRUNK // 2)
    m.pin("vref", U(125), PIN)
    # The amplifier's output rises straight into the driver over it, since every femtofarad
    # there lowers the amplifier's pole, which sets the loop's phase margin.
    ctrl_x, ctrl_y = m.reach("ea_out", "driver", "ctrl", "south", U(188.5))
    x, y = m.reach("ea_out", "ea", "out", "north", ctrl_x)
    assert x == ctrl_x, "the driver's input lies over the amplifier's output"
    m.column("ea_out", x, y, ctrl_y)

    # trims from the bulk amplifier, down the gap east of the pass array to their pins
    for net, near, down, level, low, pin_x in (("trim0", 124, 162.2, 166.4, 66, 134), ("trim1", 126.5, 163.4, 169.6, 69.2, 136.3),
                                               ("bulk_off", 138, 164.6, 172.8, 72.4, 138.6)):
        x, y = m.reach(net, "bulk_amp", net, "south", U(near))
        m.path(net, [(x, y), (x, U(level)), (U(down), U(level)), (U(down), U(low)), (U(pin_x), U(low)), (U(pin_x), 0)])
        m.pin(net, U(pin_x), PIN)

    # test sink codes and pgood, straight down
    for net, near, level, pin_x in (("sink0", 142.5, 28, 150), ("sink1", 144.8, 24.8, 156), ("sink2", 147, 21.6, 162)):
        x, y = m.reach(net, "sink", net, "south", U(near))
        m.path(net, [(x, y), (x, U(level)), (U(pin_x), U(level)), (U(pin_x), 0)])
        m.pin(net, U(pin_x), PIN)
    x, y = m.reach("pgood", "pgood", "out", "south", U(236))
    m.path("pgood", [(x, y), (x, 0)])
    m.pin("pgood", x, PIN)

    # supply pins
    m.pin("vin", west, POWER)
    m.pin("vss", main, POWER)
    m.pin("vout", vout_x, POWER)


def draw(layout, cells):
    """The macro from the block cells, keyed by their names; returns the cell and its pins."""
    m = Macro(layout)
    floorplan(m, cells)
    vin_trunk, vout_x = power(m)
    signals(m, vin_trunk, vout_x)
    m.check()
    assert [net for net, _ in sorted(m.pins, key=lambda pin: pin[1].left)] == PORTS, "pins out of the schematic's order"
    return m.c.cell, m.pins


# Pin directions and uses for the abstract
PIN_KIND = {"vin": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "vout": ("OUTPUT", "POWER"), "vref": ("INPUT", "ANALOG"),
            "ibias": ("INPUT", "ANALOG"), "pgood": ("OUTPUT", "SIGNAL")}
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}


def lef(cell, pins, path):
    """The macro's abstract: its outline, each pin on met4 at the south edge, and the rest of every layer obstructed."""
    outline = db.Box(0, 0, cell.bbox().right, cell.bbox().top)
    scale = 1 / 1000

    def rect(box):
        return f"RECT {box.left * scale:.3f} {box.bottom * scale:.3f} {box.right * scale:.3f} {box.top * scale:.3f} ;"

    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO ferrule", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", "  FOREIGN ferrule 0 0 ;", f"  SIZE {outline.width() * scale:.3f} BY {outline.height() * scale:.3f} ;",
             "  SYMMETRY X Y ;"]
    for net, box in sorted(pins, key=lambda pin: PORTS.index(pin[0])):
        direction, use = PIN_KIND.get(net, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER met4 ;", f"        {rect(box)}", "    END", f"  END {net}"]

    # every layer is obstructed over the whole outline, met4 up to the pins with their spacing beside them
    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        region = db.Region(outline)
        if layer == "met4":
            for _, box in pins:
                region -= db.Region(db.Box(box.left - SPACE["met4"], 0, box.right + SPACE["met4"], box.top))
        lines.append(f"    LAYER {name} ;")
        for polygon in region.merged().each():
            for part in polygon.decompose_trapezoids():
                lines.append(f"      {rect(part.bbox())}")
    lines += ["  END", "END ferrule", "", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))


def save(layout, cells):
    """The macro and its abstract into build/layout/, from the drawn block cells."""
    macro, pins = draw(layout, cells)
    save_block(macro)
    lef(macro, pins, OUT / "ferrule.lef")


if __name__ == "__main__":
    from blocks import BLOCKS
    layout = new_layout()
    save(layout, {name: __import__(name).draw(layout) for name in BLOCKS})
