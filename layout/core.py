#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py    drawn leaves placed by abutment
# ---------------------------------------------------------------------------
"""Place the drawn leaves of brusram by abutment and write build/layout/core.gds.

Usage: .venv/bin/python layout/core.py build/layout

The row decoder sits left of the sixteen columns, each column with its write
driver above and its output latch below. The self-timing, the registers and
the top-level wiring are not drawn yet, so the core is a picture and an area,
and no configuration judges it.
"""

import sys
from pathlib import Path

import klayout.db as kdb

from rules import new_layout, write

COLUMNS = 16
LEAVES = ("column", "write_driver", "output_latch", "row_decoder")


def load(layout, folder, name):
    path = folder / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"core.py: {path} is missing, draw the leaves first")
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"core.py: {path} holds no cell {name}")
    return cell


def place(core, cell, x, y):
    core.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))


def main(folder):
    folder = Path(folder)
    layout = new_layout()
    cells = {name: load(layout, folder, name) for name in LEAVES}
    column = cells["column"].dbbox()
    core = layout.create_cell("core")

    # columns at their pitch, driver above, latch below
    for bit in range(COLUMNS):
        x = bit * column.width()
        place(core, cells["column"], x, 0)
        place(core, cells["write_driver"], x, column.top - cells["write_driver"].dbbox().bottom)
        place(core, cells["output_latch"], x, column.bottom - cells["output_latch"].dbbox().top)

    # decoder on the left, wordlines level with the columns'
    place(core, cells["row_decoder"], column.left - cells["row_decoder"].dbbox().right, 0)

    write(layout, core, folder / "core.gds")
    box = core.dbbox()
    print(f"core {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    for name in LEAVES:
        leaf = cells[name].dbbox()
        print(f"{name} {leaf.width():.2f} um x {leaf.height():.2f} um, {leaf.width() * leaf.height():.1f} um2")


if __name__ == "__main__":
    main(sys.argv[1])
