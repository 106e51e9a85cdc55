#!/usr/bin/env python3
"""Adds EXTBlock (111/0) over every rppd body of a GDS that Magic wrote, in place.

Magic writes IHP's rppd without EXTBlock, and without it the kit's decks see no resistor. Each
body gets it over its own pSD (14/0), as the kit's KLayout PCell draws it.

    python3 tools/extblock.py build/gds/CELL.gds
"""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    block = layout.layer(*EXTBLOCK)
    bodies = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            cell.shapes(block).insert(cell.shapes(psd))
            bodies += 1
    if bodies == 0:
        raise SystemExit(f"{path}: no rppd cell found")
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
