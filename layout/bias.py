"""Draws the bias mirror into build/gds/bias.gds (klayout -zz -r layout/bias.py)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Fingers, bus  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "bias.gds")

FINGER = 2.0
LENGTH = 10
RAIL = (-2.0, -1.0)

# strips 0 to 6 and fingers 0 to 5, in the order of the schematic: off, M0, M2, M3, M1, off
GROUND_STRIPS = [0, 2, 4, 6]
OFF_FINGERS = [0, 5]
MIRROR_FINGERS = [1, 2, 3, 4]
IBIAS_Y = FINGER + 1.2
NB_PG_Y = FINGER + 2.2
NB_OTA_Y = FINGER + 3.2
STORE_Y = FINGER + 4.2


def main():
    drawing = Drawing("bias")
    row = Fingers(drawing, "nmos", 0.0, 0.0, FINGER, LENGTH, 6)
    left, right = row.left - 1.0, row.right + 1.0

    # substrate tie along the whole row, which is gnd
    drawing.pcell("ptap1", left, RAIL[0], w=f"{right - left:.2f}u", l=f"{RAIL[1] - RAIL[0]:.2f}u")
    for index in GROUND_STRIPS:
        row.strip_to(index, sum(RAIL) / 2, metal="Metal1")
    for index in OFF_FINGERS:
        row.gate_to(index, sum(RAIL) / 2, metal="Metal1")

    # the reference's drain and every mirror gate on ibias
    row.strip_to(1, IBIAS_Y)
    for index in MIRROR_FINGERS:
        row.gate_to(index, IBIAS_Y)
    bus(drawing, "Metal2", left, row.gate_x(MIRROR_FINGERS[-1]) + 0.2, IBIAS_Y)

    # outputs, out to the right edge
    row.strip_to(3, NB_PG_Y)
    bus(drawing, "Metal2", row.strip_x(3) - 0.2, right, NB_PG_Y)
    row.strip_to(5, NB_OTA_Y)
    bus(drawing, "Metal2", row.strip_x(5) - 0.2, right, NB_OTA_Y)

    # store reaches no device here, but it stays a port of the cell
    bus(drawing, "Metal2", left, right, STORE_Y)

    # ports
    drawing.label("Metal2", "ibias", left, IBIAS_Y - 0.2, left + 0.6, IBIAS_Y + 0.2)
    drawing.label("Metal2", "nb_pg", right - 0.6, NB_PG_Y - 0.2, right, NB_PG_Y + 0.2)
    drawing.label("Metal2", "nb_ota", right - 0.6, NB_OTA_Y - 0.2, right, NB_OTA_Y + 0.2)
    drawing.label("Metal2", "store", left, STORE_Y - 0.2, left + 0.6, STORE_Y + 0.2)
    drawing.label("Metal1", "gnd", left + 0.5, RAIL[0] + 0.2, right - 0.5, RAIL[1] - 0.2)

    drawing.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
