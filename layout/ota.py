"""Draws the limiter OTA into build/gds/ota.gds (klayout -zz -r layout/ota.py)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Fingers, bus, column  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "ota.gds")

# pair: drain-sharing finger pairs in the schematic's order, A for M1 and B for M2
PAIRS = "BAABBAABBABABBAABBAAB"

# n-well rows: pair at the origin, bias leg and tail to its right, n-well tap along the top
TAIL_X = 107.0
WELL = (-1.5, -0.8, 119.8, 6.0)
STORE_RAIL = (4.6, 5.6)
# cs runs between d1 and out, and a store wire between inp and inn: both follow store in a
# rise, where d1 beside out, or inn (vref) beside inp, slowed the turn-on
D1_Y, CS_Y, OUT_Y = 1.4, 2.2, 3.4
NB_Y = 3.0
INP_Y, SHIELD_Y, INN_Y = -1.4, -2.2, -3.0

# mirror above the well
MIRROR = (27.0, 10.0)
MIRROR_RAIL = (12.0, 13.0)
MIRROR_D1_Y, MIRROR_OUT_Y = 9.0, 8.2
MIRROR_PITCH = 8.38
DUMMY_GAP = 0.5
OVERHANG = 0.07  # diffusion past an end strip

# hold below the right end of the pair, with its channel of wires under it
HOLD_X = 100.0
HOLD_Y = -8.0
HOLD_RAIL = (-4.6, -3.8)
H_Y = -5.0
HOLD_NET_Y, NCC_Y, OUT_LOW_Y = -10.0, -10.8, -11.6

# capacitors: one row of tops at CAP_TOP, reached from above by TopMetal1 tabs
# Every fF on out raised the 0 dBm restart peak by about 0.45 mV (clamp bench, tt), so Rz stands
# right under the hold, with its out end next to the pair's out column, and Ck moves left for it.
CAP_TOP = -18.0
TAB_Y = -15.0
CK_SIDE = 57.5
CK_GAP = 1.2
CK_LEFT = -18.0
CX_X, CL_X, CC_X = 120.0, 131.0, 142.0
SMALL = 8.0
CC_SIDE = 25.8
RZ_X, RZ_PITCH, RZ_LENGTH, RZ_UNITS = 100.0, 2.0, 85.0, 8
RZ_BOTTOM = -100.0

STORE_X = 118.0
GROUND_X = 102.5


def tab(drawing, x, y_from, plate_top, metal="Metal2"):
    """A net brought down on Metal3 from its wire at y_from to a TopMetal1 tab into a plate."""
    if metal == "Metal2":
        drawing.stack("Metal2", "Metal3", x, y_from)
    column(drawing, "Metal3", x, TAB_Y, y_from)
    drawing.stack("Metal3", "TopMetal1", x, TAB_Y)
    drawing.rect("TopMetal1", x - 1.0, TAB_Y + 0.9, x + 1.0, plate_top - 1.5)


def capacitor(drawing, side, x, top):
    drawing.pcell("cmim", x, top - side, w=f"{side}u", l=f"{side}u")
    return top - 0.4


def main():
    drawing = Drawing("ota")

    # pair, in its n-well with the bias leg and tail
    pair = Fingers(drawing, "pmos", 0.0, 0.0, 0.4, 2, 2 * len(PAIRS) + 2)
    tail = Fingers(drawing, "pmos", TAIL_X, 0.0, 2.0, 4, 2)
    drawing.rect("NWell", *WELL)
    drawing.pcell("ntap1", WELL[0] + 0.5, STORE_RAIL[0], w=f"{WELL[2] - WELL[0] - 1.0:.2f}u",
                  l=f"{STORE_RAIL[1] - STORE_RAIL[0]:.2f}u")
    rail = sum(STORE_RAIL) / 2

    # The end fingers are off, gate and outer strip on store.
    last = len(pair.strips) - 1
    for index in (0, last):
        pair.strip_to(index, rail, metal="Metal1")
    for index in (0, len(pair.gates) - 1):
        pair.gate_to(index, rail, metal="Metal1")

    for index in range(1, last, 2):
        pair.strip_to(index, CS_Y)
    for number, device in enumerate(PAIRS):
        pair.strip_to(2 * number + 2, D1_Y if device == "A" else OUT_Y)
        for finger in (2 * number + 1, 2 * number + 2):
            pair.gate_to(finger, INP_Y if device == "A" else INN_Y)

    # bias leg and tail: tail drain next to the pair, store in the middle, nb on the right
    tail.strip_to(0, CS_Y)
    tail.strip_to(1, rail, metal="Metal1")
    tail.strip_to(2, NB_Y)
    for index in (0, 1):
        tail.gate_to(index, NB_Y)
    right = WELL[2]
    bus(drawing, "Metal2", pair.strip_x(1) - 0.2, tail.strip_x(0) + 0.2, CS_Y)
    bus(drawing, "Metal2", pair.strip_x(2) - 0.2, HOLD_X + 4.6, D1_Y)
    bus(drawing, "Metal2", WELL[0], pair.strip_x(last - 2) + 0.2, OUT_Y)
    bus(drawing, "Metal2", tail.gate_x(0) - 0.2, right, NB_Y)
    bus(drawing, "Metal2", WELL[0], CL_X + SMALL / 2 + 0.2, INP_Y)
    bus(drawing, "Metal2", WELL[0], pair.gate_x(len(pair.gates) - 2) + 0.2, INN_Y)
    bus(drawing, "Metal2", WELL[0], STORE_X + 0.2, SHIELD_Y)

    # mirror: ABBA, sources up into the tie rail
    mirror = Fingers(drawing, "nmos", MIRROR[0] + MIRROR_PITCH, MIRROR[1], 0.5, 8, 4)
    ground = sum(MIRROR_RAIL) / 2
    for index in (1, 3):
        mirror.strip_to(index, ground, metal="Metal1")
    for index in (0, 4):
        mirror.strip_to(index, MIRROR_D1_Y)
    mirror.strip_to(2, MIRROR_OUT_Y)
    for index in range(4):
        mirror.gate_to(index, MIRROR_D1_Y)
    bus(drawing, "Metal2", mirror.strip_x(0) - 0.2, mirror.strip_x(4) + 0.2, MIRROR_D1_Y)
    bus(drawing, "Metal2", mirror.strip_x(2) - 0.2, 60.2, MIRROR_OUT_Y)

    # The off fingers have their own diffusion, wholly on gnd: sharing the outer d1 strips, they
    # leaked from d1 at ff_hot and lowered the onset by 3 mV.
    edge = mirror.left - OVERHANG
    off_left = Fingers(drawing, "nmos", edge - DUMMY_GAP - (MIRROR_PITCH + 2 * OVERHANG + 0.16), MIRROR[1], 0.5, 8, 1)
    off_right = Fingers(drawing, "nmos", mirror.right + OVERHANG + DUMMY_GAP, MIRROR[1], 0.5, 8, 1)
    for dummy in (off_left, off_right):
        for index in (0, 1):
            dummy.strip_to(index, ground, metal="Metal1")
        dummy.gate_to(0, ground, metal="Metal1")
    drawing.pcell("ptap1", off_left.left - 1.0, MIRROR_RAIL[0], w=f"{off_right.right - off_left.left + 2.0:.2f}u",
                  l=f"{MIRROR_RAIL[1] - MIRROR_RAIL[0]:.2f}u")

    # mirror to pair, on Metal3 across the well
    for x, low, high in ((44.0, D1_Y, MIRROR_D1_Y), (60.0, OUT_Y, MIRROR_OUT_Y)):
        drawing.stack("Metal2", "Metal3", x, low)
        drawing.stack("Metal2", "Metal3", x, high)
        column(drawing, "Metal3", x, low, high)

    # hold: Mhn, Mh and Mg under the pair's right end, their tie rail between them and the well
    mhn = Fingers(drawing, "nmos", HOLD_X, HOLD_Y, 2.0, 8, 1)
    mh = Fingers(drawing, "nmos", HOLD_X + 13.0, HOLD_Y, 0.6, 0.13, 1)
    mg = Fingers(drawing, "nmos", HOLD_X + 15.0, HOLD_Y, 0.3, 0.13, 1)
    drawing.pcell("ptap1", HOLD_X - 1.0, HOLD_RAIL[0], w="18u", l=f"{HOLD_RAIL[1] - HOLD_RAIL[0]:.2f}u")
    mhn.strip_to(1, sum(HOLD_RAIL) / 2, metal="Metal1")
    mhn.strip_to(0, H_Y)
    mh.gate_to(0, H_Y)
    mg.gate_to(0, H_Y)
    bus(drawing, "Metal2", mhn.strip_x(0) - 0.2, CX_X + SMALL / 2 + 0.2, H_Y)

    # Mhn's gate on d1, brought down from the pair's d1 wire on Metal3
    x = mhn.gate_x(0)
    mhn.gate_to(0, HOLD_Y - 1.0, metal="Metal3")
    drawing.stack("Metal2", "Metal3", x, D1_Y)
    column(drawing, "Metal3", x, HOLD_Y - 1.0, D1_Y)

    # channel under the hold: hold, ncc and out
    mh.strip_to(1, HOLD_NET_Y)
    mg.strip_to(1, HOLD_NET_Y)
    mh.strip_to(0, NCC_Y)
    mg.strip_to(0, OUT_LOW_Y)
    hold_left = HOLD_X - 3.5
    bus(drawing, "Metal2", hold_left, mg.strip_x(1) + 0.2, HOLD_NET_Y)
    rz_x = [RZ_X + RZ_PITCH * k for k in range(RZ_UNITS)]
    bus(drawing, "Metal2", mh.strip_x(0) - 0.2, CC_X + CC_SIDE / 2 + 0.2, NCC_Y)
    out_x = HOLD_X - 1.5
    bus(drawing, "Metal2", out_x - 0.2, mg.strip_x(0) + 0.2, OUT_LOW_Y)
    drawing.stack("Metal2", "Metal3", out_x, OUT_Y)
    drawing.stack("Metal2", "Metal3", out_x, OUT_LOW_Y)
    column(drawing, "Metal3", out_x, OUT_LOW_Y, OUT_Y)

    # Rz: eight units side by side, joined end to end on Metal1 as a meander
    for x in rz_x:
        drawing.pcell("rhigh", x, RZ_BOTTOM, w="0.5u", l=f"{RZ_LENGTH}u", b=0)
    head_low = RZ_BOTTOM - 0.28
    head_high = RZ_BOTTOM + RZ_LENGTH + 0.28
    for k in range(RZ_UNITS - 1):
        y = head_low if k % 2 == 0 else head_high
        drawing.rect("Metal1", rz_x[k] + 0.02, y - 0.13, rz_x[k + 1] + 0.48, y + 0.13)
    for x, y in ((rz_x[0] + 0.25, OUT_LOW_Y), (rz_x[-1] + 0.25, NCC_Y)):
        drawing.rect("Metal1", x - 0.2, head_high - 0.13, x + 0.2, y)
        drawing.stack("Metal1", "Metal2", x, y)

    # capacitors: Ck's four units under the pair, Cx, Cl and Cc to the right, all tops in a row
    ck = [(x, CAP_TOP - row * (CK_SIDE + CK_GAP)) for row in (0, 1) for x in (CK_LEFT, CK_LEFT + CK_SIDE + CK_GAP)]
    for x, top in ck:
        capacitor(drawing, CK_SIDE, x, top)
    plate = capacitor(drawing, SMALL, CX_X, CAP_TOP)
    capacitor(drawing, SMALL, CL_X, CAP_TOP)
    capacitor(drawing, CC_SIDE, CC_X, CAP_TOP)

    # top plates
    for x, _ in ck[:2]:
        tab(drawing, x + CK_SIDE / 2, CS_Y, plate)
        drawing.rect("TopMetal1", x + CK_SIDE / 2 - 2.0, CAP_TOP - CK_SIDE + 1.0,
                     x + CK_SIDE / 2 + 2.0, CAP_TOP - CK_SIDE - CK_GAP - 1.0)
    tab(drawing, CX_X + SMALL / 2, H_Y, plate)
    tab(drawing, CL_X + SMALL / 2, INP_Y, plate)
    tab(drawing, CC_X + CC_SIDE / 2, NCC_Y, plate)

    # store: the well's tap rail down to Ck's lower plates and to one Metal5 sheet under the others
    drawing.stack("Metal1", "Metal5", WELL[0] + 1.0, rail)
    column(drawing, "Metal5", WELL[0] + 1.0, CAP_TOP + 0.6, rail, width=1.0)
    drawing.stack("Metal1", "Metal5", STORE_X, rail)
    drawing.stack("Metal2", "Metal5", STORE_X, SHIELD_Y)
    column(drawing, "Metal5", STORE_X, CAP_TOP + 0.6, rail, width=1.0)
    drawing.rect("Metal5", STORE_X - 0.5, CAP_TOP - SMALL - 0.6, CC_X + CC_SIDE + 0.6, CAP_TOP + 0.6)

    # gnd: the mirror's rail to the hold's on Metal4
    drawing.stack("Metal1", "Metal4", off_right.right + 0.5, ground)
    drawing.stack("Metal1", "Metal4", GROUND_X, sum(HOLD_RAIL) / 2)
    bus(drawing, "Metal4", off_right.right + 0.3, GROUND_X + 0.2, ground)
    column(drawing, "Metal4", GROUND_X, sum(HOLD_RAIL) / 2, ground)

    # ports
    left = WELL[0]
    drawing.label("Metal2", "inp", left, INP_Y - 0.2, left + 0.6, INP_Y + 0.2)
    drawing.label("Metal2", "inn", left, INN_Y - 0.2, left + 0.6, INN_Y + 0.2)
    drawing.label("Metal2", "out", left, OUT_Y - 0.2, left + 0.6, OUT_Y + 0.2)
    drawing.label("Metal2", "nb", right - 0.6, NB_Y - 0.2, right, NB_Y + 0.2)
    drawing.label("Metal2", "hold", hold_left, HOLD_NET_Y - 0.2, hold_left + 0.6, HOLD_NET_Y + 0.2)
    drawing.label("Metal1", "store", left + 1.0, STORE_RAIL[0] + 0.2, left + 3.0, STORE_RAIL[1] - 0.2)
    drawing.label("Metal1", "gnd", off_left.left, MIRROR_RAIL[0] + 0.2, off_left.left + 2.0, MIRROR_RAIL[1] - 0.2)

    drawing.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
