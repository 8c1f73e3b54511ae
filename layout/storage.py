"""Draws the 200 pF storage into build/gds/storage.gds (klayout -zz -r layout/storage.py)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, mim_unit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "storage.gds")

# 40 units of 5 pF, each well under the kit's 5625 um2 a MIM device (MIM.g)
SIDE = 57.74
COLUMNS = 8
ROWS = 5

# Columns sit at 1.2 um, twice the MIM space (MIM.b), which keeps neighbouring top plates
# 2.24 um apart against TopMetal1's 1.64 um (TM1.b). Each row gap holds a 2 um store bus,
# 1.72 um from the top plates on both sides, so it must be 4.4 um.
COLUMN_GAP = 1.2
ROW_GAP = 4.4
BUS = 2.0
BUS_OFFSET = 1.2
TAB = 10.0
SPINE = (-3.2, -1.2)

# Metal5 lower plates merged into one gnd sheet, with a strip below for the port and a tie
SHEET_MARGIN = 0.6
STRIP = 3.0
TIE = dict(w="20u", l="1u")
TIE_STACKS = [2.0, 10.0, 18.0]


def main():
    drawing = Drawing("storage")
    pitch_x = SIDE + COLUMN_GAP
    pitch_y = SIDE + ROW_GAP

    # Units, each tabbed up into the store bus above its row. Every unit reaches store through
    # its own tab alone, so a lost tab leaves one plate floating, which LVS sees.
    for row in range(ROWS):
        for column in range(COLUMNS):
            mim, plate = mim_unit(drawing, column * pitch_x, row * pitch_y, SIDE)
            bus_bottom = mim.top + BUS_OFFSET
            middle = mim.center().x
            drawing.rect("TopMetal1", middle - TAB / 2, plate.top - 1.0, middle + TAB / 2, bus_bottom)

    # store buses, one above each row, joined by a spine on the left
    right = (COLUMNS - 1) * pitch_x + SIDE
    buses = [row * pitch_y + SIDE + BUS_OFFSET for row in range(ROWS)]
    for bottom in buses:
        drawing.rect("TopMetal1", SPINE[0], bottom, right - 0.52, bottom + BUS)
    drawing.rect("TopMetal1", SPINE[0], -STRIP, SPINE[1], buses[-1] + BUS)
    drawing.label("TopMetal1", "store", SPINE[0], -STRIP, SPINE[1], -STRIP + 2.0)

    # gnd sheet and its substrate tie
    top = (ROWS - 1) * pitch_y + SIDE
    drawing.rect("Metal5", -SHEET_MARGIN, -STRIP, right + SHEET_MARGIN, top + SHEET_MARGIN)
    tie_y = -STRIP + 0.5
    drawing.pcell("ptap1", 0.0, tie_y, **TIE)
    for x in TIE_STACKS:
        drawing.stack("Metal1", "Metal5", x, tie_y + 0.5)
    drawing.label("Metal5", "gnd", right - 20.0, -STRIP + 0.5, right - 2.0, -STRIP + 2.5)

    drawing.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
