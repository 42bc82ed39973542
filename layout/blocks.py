#!/usr/bin/env python3
"""Draws every block of ferrule into build/layout/CELL.gds, one script a block.

Run by KLayout (klayout -zz -r layout/blocks.py). With -rd png=FILE it draws the
blocks side by side into build/layout/blocks.gds and saves that picture as FILE."""
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402
from draw import OUT, ROOT, new_layout, picture, save, write  # noqa: E402

# left to right in the picture
BLOCKS = [
    "ferrule_pass", "ferrule_bulk_amp", "ferrule_ea", "ferrule_driver", "ferrule_limit",
    "ferrule_minload", "ferrule_divider", "ferrule_sink", "ferrule_pgood",
]
GAP = 20000


def main():
    layout = new_layout()
    cells = []
    for name in BLOCKS:
        cell = importlib.import_module(name).draw(layout)
        save(cell)
        cells.append(cell)
    if "png" not in globals():
        return 0
    sheet = layout.create_cell("blocks")
    x = 0
    for cell in cells:
        box = cell.bbox()
        sheet.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    write(sheet, OUT / "blocks.gds")
    picture(OUT / "blocks.gds", ROOT / png)  # noqa: F821, defined by klayout -rd png=...
    return 0


if __name__ == "__main__":
    sys.exit(main())
