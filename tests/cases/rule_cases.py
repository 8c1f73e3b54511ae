"""Writes the GDS cases of tests/test_rules.py into a folder: python3 rule_cases.py FOLDER"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def clean():
    case = Case("clean")

    # N+ in a tie ring, worst at its centre, 18 um from the ring
    case.tie(0, 0, 40, 2)
    case.tie(0, 38, 40, 40)
    case.tie(0, 2, 2, 38)
    case.tie(38, 2, 40, 38)
    case.box(ACTIV, 15, 15, 25, 25)

    # PMOS area near that N+ and a far n-well tap, neither a tie nor N+ outside a well
    case.box(NWELL, 16, 27, 24, 31)
    case.tie(18, 28, 22, 30)
    case.box(NWELL, 80, 0, 100, 20)
    case.box(ACTIV, 82, 2, 84, 4)

    # Metal1: 0.25 um beside a 0.5 um line over 2 um
    case.box(METAL1, 0, 50, 0.5, 52)
    case.box(METAL1, 0.75, 50, 1.05, 52)

    # Metal1 pairs outside the rule: a run of exactly 1 um, a line of exactly 0.3 um
    case.box(METAL1, 5, 50, 5.5, 52)
    case.box(METAL1, 5.7, 50, 6.0, 51)
    case.box(METAL1, 10, 50, 10.3, 52)
    case.box(METAL1, 10.5, 50, 10.8, 52)

    # Metal2: 0.8 um beside an 11 um line
    case.box(METAL2, 0, 60, 11, 71)
    case.box(METAL2, 11.8, 60, 12.3, 71)

    # Metal5: 0.3 um beside a 0.5 um line
    case.box(METAL5, 0, 80, 0.5, 82)
    case.box(METAL5, 0.8, 80, 1.1, 82)

    # TopMetal2: 6 um beside a 6 um line over 60 um
    case.box(TOPMETAL2, 0, 100, 6, 160)
    case.box(TOPMETAL2, 12, 100, 14, 160)
    return case


def lu_pair(name, mirror, far_first):
    """Two N+ areas beside one tie, the far corner 14.14 um from it."""
    case = Case(name)
    sign = -1 if mirror else 1

    def box(layer, left, bottom, right, top):
        left, right = sorted((sign * left, sign * right))
        case.box(layer, left, bottom, right, top)

    near = (10, 0, 12, 2)
    far = (10, 10, 12, 12)
    for area in (far, near) if far_first else (near, far):
        box(ACTIV, *area)
    box(ACTIV, 0, 0, 2, 2)
    box(PSD, -0.2, -0.2, 2.2, 2.2)
    case.box(METAL1, 0, 0, 0.2, 2)
    return case


def metal_pair(name, mirror, narrow_first):
    """Two Metal1 pairs, 0.25 and 0.3 um beside a 0.5 um line."""
    case = Case(name)
    case.tie(0, -10, 2, -8)
    sign = -1 if mirror else 1
    pairs = [(0.25, 0), (0.3, 10)]
    for space, bottom in pairs if narrow_first else pairs[::-1]:
        for left, right in ((0, 0.5), (0.5 + space, 0.8 + space)):
            left, right = sorted((sign * left, sign * right))
            case.box(METAL1, left, bottom, right, bottom + 2)
    return case


def lu_far():
    case = Case("lu_far")
    case.tie(0, 0, 2, 2)
    case.box(ACTIV, 26, 0, 27, 2)
    case.box(METAL1, 0, 0, 0.2, 2)
    return case


def no_tie():
    case = Case("no_tie")
    case.box(ACTIV, 0, 0, 2, 2)
    case.box(METAL1, 0, 0, 0.2, 2)
    return case


def spacing(name, layer, line, neighbour):
    case = Case(name)
    case.tie(0, -10, 2, -8)
    case.box(METAL1, 0, -10, 0.2, -8)
    case.box(layer, *line)
    case.box(layer, *neighbour)
    return case


def layerless():
    case = Case("layerless")
    case.box((99, 0), 0, 0, 1, 1)
    return case


def unknown_datatype():
    case = Case("unknown_datatype")
    case.tie(0, 0, 2, 2)
    case.box(METAL1, 0, 0, 0.2, 2)
    case.box((8, 22), 5, 0, 6, 2)
    return case


def two_tops():
    case = Case("two_tops")
    case.tie(0, 0, 2, 2)
    case.box(METAL1, 0, 0, 0.2, 2)
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*METAL1)).insert(db.DBox(5, 0, 6, 2))
    return case


def write_cases(folder):
    cases = [
        clean(),
        lu_pair("lu_near_first", False, False),
        lu_pair("lu_far_first", True, True),
        metal_pair("metal_narrow_first", False, True),
        metal_pair("metal_wide_first", True, False),
        lu_far(),
        no_tie(),
        spacing("m1_space", METAL1, (0, 0, 0.5, 2), (0.7, 0, 1.0, 2)),
        spacing("m3_space", METAL3, (0, 0, 0.5, 2), (0.72, 0, 1.02, 2)),
        spacing("m2_very_wide", METAL2, (0, 0, 11, 11), (11.5, 0, 12, 11)),
        spacing("tm2_space", TOPMETAL2, (0, 0, 6, 60), (10, 0, 12, 60)),
        layerless(),
        unknown_datatype(),
        two_tops(),
    ]
    paths = {case.cell.name: case.write(folder) for case in cases}

    # not GDS at all, once as text and once as the first bytes of a stream
    paths["garbled"] = Path(folder) / "garbled.gds"
    paths["garbled"].write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250, 3)))
    paths["text"] = Path(folder) / "text.gds"
    paths["text"].write_text("rectifier 1 0 box 0 0 2 2\n")
    return paths


if __name__ == "__main__":
    write_cases(sys.argv[1])
