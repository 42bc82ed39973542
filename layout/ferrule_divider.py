#!/usr/bin/env python3
"""ferrule_divider: the feedback divider, 100 unit resistors in one bank, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402
from draw import MCON, Block, Cell, channel, res_bank, run_alone, tap_row  # noqa: E402

# One string of equal res_high_po units: vout, 57 units, pg_tap, 3 units, fb, 40 units, vss
DIVIDER_RES = {"r": (0.69, 2.07, 100, "vout", {57: "pg_tap", 60: "fb"}, "vss")}
DIVIDER_PORTS = ["vout", "vss", "pg_tap", "fb"]
BLOCK = Block("ferrule_divider", {}, DIVIDER_RES, ports=DIVIDER_PORTS)


def divider_order():
    """The lower 40 units split in halves at both ends of the upper 60, a dummy at each end.

    Both legs then share one centroid, so fb / vout rests on unit counts under a linear
    gradient. fb is the joint of the left half with the upper leg and pg_tap lies three
    units further in, so both stubs stay short; only the node halfway down the lower leg
    crosses the bank."""
    lower_left = [("r", k) for k in range(80, 60, -1)]
    upper = [("r", k) for k in range(60, 0, -1)]
    lower_right = [("r", k) for k in range(81, 101)]
    return [None] + lower_left + upper + lower_right + [None]


def substrate_tap(c, x1, x2, y, pins):
    """p-tap strip in li across the pin stubs, joined by mcon to the vss stubs only."""
    tap_row(c, "psdm", x1, x2, y)
    for pin in pins:
        if pin.net == "vss":
            c.box("mcon", pin.x - MCON // 2, y + 120, pin.x + MCON // 2, y + 120 + MCON)


def draw(layout):
    c = Cell(layout, BLOCK.name)

    # bank hanging below y = 0, its pins on the top edge
    bank = Cell(layout, BLOCK.name + "_ratio")
    bank_pins, right, _ = res_bank(bank, BLOCK, divider_order(), 0, 0, "met1")
    c.cell.insert(db.CellInstArray(bank.cell.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    pins = bank_pins

    # the tap keeps 0.6 um from the bank's rpm
    substrate_tap(c, min(0, min(p.x for p in pins) - 300), max(right, max(p.x for p in pins) + 300), 800, pins)
    channel(c, BLOCK, pins, 1900)
    return c.cell


if __name__ == "__main__":
    sys.exit(run_alone(draw))
