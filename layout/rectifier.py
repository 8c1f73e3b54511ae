"""Draws the rectifier core into build/gds/rectifier.gds (klayout -zz -r layout/rectifier.py)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Frame  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "rectifier.gds")

# stage: diode, switch pair, n-well tap, in a frame with the cathode row on top
DIODE = dict(w="88u", l="0.5u", ng=8)
ACTIVE = 11.0                          # the diode's finger width, so the stage's height
CATHODE_ROW = (12.0, 12.6)
ANODE_ROW = (-1.6, -1.0)
ROW_REACH = 0.3                        # strips run this far into their row
GATE_BAR = (ACTIVE + 0.16, ACTIVE + 0.64)
SWITCH_X = 8.74
C_LINE_X = 8.05                        # the A switch's gate to the cathode row, on Metal2
TAP_X = SWITCH_X + 2.3
TAP = dict(w="1u", l="10u")
TAP_Y = 0.5
WELL = (-0.31, -0.31, TAP_X + 1.24, ACTIVE + 0.31)
STAGE_RIGHT = TAP_X + 1.0

# w1 alone dips below gnd, so its pair is eight times as wide
SWITCHES = {1: dict(w="8u", l="0.13u", ng=2, a_y=0.5, c_y=6.5, width=4.0)}
SMALL_SWITCH = dict(w="1u", l="0.13u", ng=1, a_y=2.0, c_y=8.0, width=1.0)

# Ties sit between the wells. The kit's n-well tap draws nBuLay, which must keep 2.2 um from
# another net's well (NBL.d), so the gaps are 2.6 um.
GAP = 2.6

# capacitors, in the order of the schematic
COUPLING = [64.0, 60.0, 56.0]
CAP_GAP = 3.0
COUPLING_TOP = 80.1
HOLD_TOP = -5.0
STACK_ABOVE = 13.8
STACK_BELOW = -2.8


def gate_contact(frame, x_left, x_right, y_low, y_high):
    """A poly bar over (x_left, x_right) with one contact and its Metal1 pad in the middle."""
    x = (x_left + x_right) / 2
    y = (y_low + y_high) / 2
    frame.rect("GatPoly", min(x_left, x - 0.15), y_low, max(x_right, x + 0.15), y_high)
    frame.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    frame.rect("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return x, y


def switch(drawing, frame, size, anode_side):
    """One well switch: source to its row, drain to the tap on Metal2, gate bar towards the middle."""
    y0 = size["a_y"] if anode_side else size["c_y"]
    params = {key: size[key] for key in ("w", "l", "ng")}
    cell = frame.pcell("pmos", SWITCH_X, y0, **params)
    metal = drawing.strips(cell, "Metal1")
    poly = drawing.strips(cell, "GatPoly")
    sources, drain = metal[0::2], metal[1]
    top = y0 + size["width"]

    # sources into their row
    for strip in sources:
        x = SWITCH_X + strip.left
        if anode_side:
            frame.rect("Metal1", x, ANODE_ROW[0] + ROW_REACH, x + strip.width(), y0 + 0.1)
        else:
            frame.rect("Metal1", x, top - 0.1, x + strip.width(), CATHODE_ROW[1] - ROW_REACH)

    # drain over to the tap's strap
    xd = SWITCH_X + drain.center().x
    yd = y0 + size["width"] / 2
    frame.stack("Metal1", "Metal2", xd, yd)
    frame.rect("Metal2", xd - 0.2, yd - 0.2, TAP_X + 0.7, yd + 0.2)

    # gate bar on the side facing the other switch
    left, right = SWITCH_X + poly[0].left, SWITCH_X + poly[-1].right
    if anode_side:
        xg, yg = gate_contact(frame, left, right, top + 0.16, top + 0.62)
        frame.stack("Metal1", "Metal2", xg, yg)
        frame.rect("Metal2", C_LINE_X - 0.15, yg - 0.2, xg, yg + 0.2)
        frame.rect("Metal2", C_LINE_X - 0.15, yg - 0.2, C_LINE_X + 0.15, CATHODE_ROW[1] - 0.1)
        frame.stack("Metal1", "Metal2", C_LINE_X, sum(CATHODE_ROW) / 2)
    else:
        xg, yg = gate_contact(frame, left, right, y0 - 0.62, y0 - 0.16)
        frame.stack("Metal1", "Metal3", xg, yg)
        frame.rect("Metal3", xg - 0.15, sum(ANODE_ROW) / 2, xg + 0.15, yg)
        frame.stack("Metal1", "Metal3", xg, sum(ANODE_ROW) / 2)


def stage(drawing, number, x, flip):
    """Diode, its switch pair and its tap in one n-well; returns the frame."""
    frame = Frame(drawing, x, 0.0, flip=flip, height=ACTIVE)
    cell = frame.pcell("pmos", 0.0, 0.0, **DIODE)
    metal = drawing.strips(cell, "Metal1")
    poly = drawing.strips(cell, "GatPoly")
    sources, drains = metal[0::2], metal[1::2]

    # rows
    frame.rect("Metal1", -0.2, ANODE_ROW[0], STAGE_RIGHT, ANODE_ROW[1])
    frame.rect("Metal1", -0.2, CATHODE_ROW[0], STAGE_RIGHT, CATHODE_ROW[1])

    # sources down into the anode row
    for strip in sources:
        frame.rect("Metal1", strip.left, ANODE_ROW[0] + ROW_REACH, strip.right, 0.1)

    # gates joined above the active, tied to every drain on their way up to the cathode row
    frame.rect("GatPoly", poly[0].left, GATE_BAR[0], poly[-1].right, GATE_BAR[1])
    middle = sum(GATE_BAR) / 2
    for strip in drains:
        frame.rect("Metal1", strip.left, ACTIVE - 0.1, strip.right, CATHODE_ROW[1] - ROW_REACH)
        frame.rect("Cont", strip.left, middle - 0.08, strip.right, middle + 0.08)

    # well switches and tap
    size = SWITCHES.get(number, SMALL_SWITCH)
    switch(drawing, frame, size, anode_side=True)
    switch(drawing, frame, size, anode_side=False)
    frame.pcell("ntap1", TAP_X, TAP_Y, **TAP)
    frame.rect("NWell", *WELL)

    # strap: both switch drains onto the tap
    low = size["a_y"] + size["width"] / 2
    high = size["c_y"] + size["width"] / 2
    frame.rect("Metal2", TAP_X + 0.3, low - 0.2, TAP_X + 0.7, high + 0.2)
    frame.stack("Metal1", "Metal2", TAP_X + 0.5, low)
    frame.stack("Metal1", "Metal2", TAP_X + 0.5, high)
    tap_top = TAP_Y + float(TAP["l"].rstrip("u"))
    frame.label("Metal1", f"w{number}", TAP_X + 0.2, TAP_Y + 1.0, TAP_X + 0.8, tap_top - 1.0)
    return frame


def tie(drawing, x):
    """A substrate tie beside a well, stacked up to the Metal4 ground line."""
    drawing.pcell("ptap1", x - 0.5, TAP_Y, w="1u", l="10u")
    drawing.stack("Metal1", "Metal4", x, ACTIVE / 2)


def capacitor(drawing, side, x, top):
    """A cap_cmim of side um with its MIM's upper edge at top; returns its MIM box."""
    drawing.pcell("cmim", x, top - side, w=f"{side}u", l=f"{side}u")
    return x, top - side, x + side, top


def top_plate_tab(drawing, x, y_stack, y_plate):
    """TopMetal1 from a stack beside the row into a capacitor's top plate."""
    drawing.stack("Metal1", "TopMetal1", x, y_stack)
    drawing.rect("TopMetal1", x - 1.0, y_stack - 0.9 if y_plate > y_stack else y_stack + 0.9,
                 x + 1.0, y_plate)


def main():
    drawing = Drawing("rectifier")

    # coupling capacitors above, descending, their upper edges in line for the RF bar
    coupling = []
    x = 0.0
    for side in COUPLING:
        coupling.append(capacitor(drawing, side, x, COUPLING_TOP))
        x += side + CAP_GAP
    right = coupling[-1][2]
    drawing.rect("Metal5", -0.6, COUPLING_TOP, right + 0.6, COUPLING_TOP + 5.0)
    drawing.label("Metal5", "rfin", 1.0, COUPLING_TOP + 1.0, right - 1.0, COUPLING_TOP + 4.0)

    # stages in pairs under their coupling capacitor, every second one upside down
    frames = []
    for pair, box in enumerate(coupling):
        centre = (box[0] + box[2]) / 2
        left = centre - GAP / 2 - WELL[2]
        for k in range(2):
            number = 2 * pair + k + 1
            origin = left if k == 0 else centre + GAP / 2 - WELL[0]
            frames.append(stage(drawing, number, origin, flip=(k == 1)))

    # substrate ties: one in each gap of a pair and one outside every stage, on a Metal4 line
    ties = []
    for pair in range(3):
        first, second = frames[2 * pair], frames[2 * pair + 1]
        ties += [first.x + WELL[0] - GAP / 2, second.x + WELL[0] - GAP / 2,
                 second.x + WELL[2] + GAP / 2]
    for x in ties:
        tie(drawing, x)
    drawing.rect("Metal4", ties[0] - 0.2, ACTIVE / 2 - 0.2, ties[-1] + 0.2, ACTIVE / 2 + 0.2)

    # rows joined at the stage boundaries: a on top, b and store below
    def bridge(first, second, row):
        drawing.rect("Metal1", first.x + STAGE_RIGHT - 0.1, row[0], second.x - 0.1, row[1])
        return (first.x + STAGE_RIGHT + second.x) / 2

    top_row = CATHODE_ROW
    bottom_row = ANODE_ROW
    joints_a = [bridge(frames[2 * k], frames[2 * k + 1], top_row) for k in range(3)]
    joints_b = [bridge(frames[2 * k + 1], frames[2 * k + 2], bottom_row) for k in range(2)]

    # a nodes up into the coupling capacitors
    for x, box in zip(joints_a, coupling):
        drawing.rect("Metal1", x - 0.3, top_row[1] - 0.1, x + 0.3, STACK_ABOVE)
        top_plate_tab(drawing, x, STACK_ABOVE, box[1] + 1.5)

    # hold capacitors below: CH1 and CH2 on gnd, the loop capacitor to store
    b1, b2 = joints_b
    hold1 = capacitor(drawing, 64.0, b1 - 44.0, HOLD_TOP)
    hold2 = capacitor(drawing, 60.0, b1 + 23.0, HOLD_TOP)
    loop = capacitor(drawing, 20.0, b1 + 86.0, HOLD_TOP)
    for x, box in ((b1, hold1), (b2, hold2)):
        drawing.rect("Metal1", x - 0.3, STACK_BELOW, x + 0.3, bottom_row[0] + 0.1)
        top_plate_tab(drawing, x, STACK_BELOW, box[3] - 1.5)
    drawing.rect("TopMetal1", hold2[2] - 3.0, HOLD_TOP - 12.0, loop[0] + 3.0, HOLD_TOP - 8.0)
    drawing.rect("Metal5", hold1[2], HOLD_TOP - 10.0, hold2[0], HOLD_TOP - 4.0)

    # store: the last cathode row, down to the loop capacitor's lower plate
    last = frames[-1]
    x_store = last.x + 6.0
    drawing.rect("Metal1", x_store - 0.3, STACK_BELOW, x_store + 0.3, bottom_row[0] + 0.1)
    drawing.stack("Metal1", "Metal5", x_store, STACK_BELOW)
    drawing.rect("Metal5", x_store - 0.6, HOLD_TOP + 0.5, x_store + 0.6, STACK_BELOW)
    drawing.label("Metal1", "store", last.x + 1.0, bottom_row[0] + 0.1, last.x + 4.0,
                  bottom_row[1] - 0.1)

    # gnd: the first anode row, the ties' line and the hold capacitors' lower plates
    first = frames[0]
    drawing.rect("Metal1", ties[0] - 0.4, bottom_row[0], first.x, bottom_row[1])
    drawing.rect("Metal1", ties[0] - 0.4, bottom_row[0], ties[0] + 0.4, TAP_Y + 1.0)
    drawing.rect("Metal4", ties[0] - 0.2, HOLD_TOP - 2.0, ties[0] + 0.2, ACTIVE / 2)
    drawing.rect("Metal5", ties[0] - 0.6, HOLD_TOP - 3.0, hold1[0], HOLD_TOP - 0.4)
    drawing.stack("Metal4", "Metal5", ties[0], HOLD_TOP - 1.7)
    drawing.label("Metal1", "gnd", first.x + 1.0, bottom_row[0] + 0.1, first.x + 4.0,
                  bottom_row[1] - 0.1)

    drawing.write(OUTPUT)
    for number, well in enumerate(drawing.merged("NWell"), start=1):
        print(f"n-well {number}: {well.area() * 1e-6:.1f} um2, {well.perimeter() * 1e-3:.2f} um of edge")
    print(f"wrote {OUTPUT}")


main()
