"""Draws the storage divider into build/gds/divider.gds (klayout -zz -r layout/divider.py)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, resistor_row  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "divider.gds")

# units counted up from gnd; a tap at N sits on the joint above unit N
UNITS = 45
TAP_LIM = 22
TAP_PG = 27
UNIT = dict(w="0.5u", l="27.5u", b=0, ps="0.18u")
LENGTH = 27.5

# The units sit at 1 um, closer than their SalBlock and EXTBlock rules allow for separate
# shapes, so resistor_row joins those layers into one band along the row.
PITCH = 1.0

STRAP = 0.5
STUB = 2.5
TIE = dict(w="1u", l=f"{LENGTH}u")
TIE_X = -2.6
TIE_WIDTH = 1.0
RAIL = 0.5


def joint(heads, first, upper):
    """Metal1 across the heads of units first and first + 1 on one end; returns its box."""
    left = heads[first][upper].left
    right = heads[first + 1][upper].right
    bottom, top = heads[first][upper].bottom, heads[first][upper].top
    return left, bottom, right, top


def main():
    drawing = Drawing("divider")

    # dummy, the units, dummy; every unit in one orientation
    heads = resistor_row(drawing, "rhigh", 0.0, 0.0, UNITS + 2, PITCH, **UNIT)
    lower, upper = 0, 1

    # Series joints alternate between the ends, so node N (above unit N) is on the upper ends
    # for odd N and on the lower ends for even N.
    joints = {}
    for node in range(1, UNITS):
        end = upper if node % 2 else lower
        joints[node] = joint(heads, node, end)
        drawing.rect("Metal1", *joints[node])

    # taps, each a Metal1 stub off its joint, away from the row
    for name, node in (("tap_lim", TAP_LIM), ("tap_pg", TAP_PG)):
        left, bottom, right, top = joints[node]
        middle = (left + right) / 2
        if node % 2:
            y1, y2 = bottom, top + STUB
        else:
            y1, y2 = bottom - STUB, top
        drawing.rect("Metal1", middle - STRAP / 2, y1, middle + STRAP / 2, y2)
        end_y = y2 - 1.0 if node % 2 else y1
        drawing.label("Metal1", name, middle - STRAP / 2, end_y, middle + STRAP / 2, end_y + 1.0)

    # gnd: unit 1's lower end, the first dummy's two ends and a substrate tie on the left
    drawing.pcell("ptap1", TIE_X - 0.5, 0.0, **TIE)
    low, high = heads[0][lower], heads[0][upper]
    drawing.rect("Metal1", TIE_X - TIE_WIDTH / 2, low.bottom, TIE_X + TIE_WIDTH / 2, high.top)
    drawing.rect("Metal1", TIE_X, low.bottom, heads[1][lower].right, low.top)
    drawing.rect("Metal1", TIE_X, high.bottom, high.right, high.top)
    drawing.label("Metal1", "gnd", TIE_X - RAIL / 2, LENGTH / 2 - 1.0, TIE_X + RAIL / 2, LENGTH / 2 + 1.0)

    # top: unit 45's upper end and the last dummy's two ends, joined by a rail on the right
    last = heads[UNITS + 1]
    rail_x = last[upper].right + 0.7
    drawing.rect("Metal1", heads[UNITS][upper].left, last[upper].bottom, rail_x + RAIL / 2, last[upper].top)
    drawing.rect("Metal1", last[lower].left, last[lower].bottom, rail_x + RAIL / 2, last[lower].top)
    drawing.rect("Metal1", rail_x - RAIL / 2, last[lower].bottom, rail_x + RAIL / 2, last[upper].top)
    drawing.label("Metal1", "top", rail_x - RAIL / 2, LENGTH / 2 - 1.0, rail_x + RAIL / 2, LENGTH / 2 + 1.0)

    drawing.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
