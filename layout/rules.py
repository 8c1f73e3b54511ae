#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured on drawn cells."""

import math
import os
import sys

import klayout.db as db

ACTIV = 1
PSD = 14
NWELL = 31
METAL1 = 8
DRAWING = 0

# klayout would read OASIS, DXF or CIF under any name, so a GDS header is required first
GDS_HEADER = b"\x00\x06\x00\x02"

# pins and labels sit over drawn shapes and carry no geometry of their own
MARKER_DATATYPES = {2: "pin", 25: "text"}

TIE_REACH_UM = 20.0
STEP_UM = 0.01

# layer, figure, rule, space, width above, run above (um)
WIDE_METAL = {
    "metal1": (METAL1, [("wide", "M1.e", 0.22, 0.3, 1.0), ("very_wide", "M1.f", 0.6, 10.0, 10.0)]),
    "metal2": (10, [("wide", "M2.e", 0.24, 0.39, 1.0), ("very_wide", "M2.f", 0.6, 10.0, 10.0)]),
    "metal3": (30, [("wide", "M3.e", 0.24, 0.39, 1.0), ("very_wide", "M3.f", 0.6, 10.0, 10.0)]),
    "metal4": (50, [("wide", "M4.e", 0.24, 0.39, 1.0), ("very_wide", "M4.f", 0.6, 10.0, 10.0)]),
    "metal5": (67, [("wide", "M5.e", 0.24, 0.39, 1.0), ("very_wide", "M5.f", 0.6, 10.0, 10.0)]),
    "topmetal2": (134, [("wide", "TM2.bR", 5.0, 5.0, 50.0)]),
}

# the smallest spacing is reported for pairs up to this multiple of the rule's space
REACH_FACTOR = 2.0

LAYER_NAMES = {ACTIV: "Activ", PSD: "pSD", NWELL: "NWell"}
LAYER_NAMES.update({number: name for name, (number, _) in WIDE_METAL.items()})


class InputError(Exception):
    pass


class Report:
    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.violations = []
        self.figures = {}

    def figure(self, name, value, digits):
        self.figures[name] = value
        self.lines.append(f"{self.cell} {name} = {value:.{digits}f}")


def load(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def read_layers(layout, top, path):
    regions = {number: db.Region() for number in LAYER_NAMES}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in LAYER_NAMES:
            continue
        if info.datatype == DRAWING:
            regions[info.layer] = db.Region(top.begin_shapes_rec(index)).merged()
        elif info.datatype not in MARKER_DATATYPES:
            if not top.begin_shapes_rec(index).at_end():
                raise InputError(f"{path}: shapes on {LAYER_NAMES[info.layer]} "
                                 f"{info.layer}/{info.datatype}, a datatype this check does not know")
    for number in (ACTIV, METAL1):
        if regions[number].is_empty():
            raise InputError(f"{path}: no drawn {LAYER_NAMES[number]} ({number}/0) in cell {top.name}")
    return regions


def place(box, dbu):
    return (f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to "
            f"({box.right * dbu:.2f}, {box.top * dbu:.2f}) um")


def disk(radius):
    # Inscribed, so a tie reaches slightly less far than the true distance and
    # the measured worst can only come out high, by under 2 nm at 25 um.
    count = 256
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])


def uncovered(nplus, ties, reach):
    return nplus - ties.minkowski_sum(disk(reach))


def check_latchup(report, regions, dbu):
    nwell = regions[NWELL]
    nplus = regions[ACTIV] - regions[PSD] - nwell
    ties = (regions[ACTIV] & regions[PSD]) - nwell
    if nplus.is_empty():
        report.lines.append(f"{report.cell} lu_b: no N+ area outside an n-well")
        return
    if ties.is_empty():
        for polygon in nplus.each():
            report.violations.append(f"LU.b Activ: N+ area outside an n-well at "
                                     f"{place(polygon.bbox(), dbu)} and no substrate tie in the cell")
        return

    # smallest reach on the 0.01 um grid that covers every N+ area, which never
    # overlaps a tie, so a reach of zero covers nothing
    step = round(STEP_UM / dbu)
    low, high = 0, math.ceil((nplus + ties).bbox().perimeter() / 2 / step)
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle * step).is_empty():
            high = middle
        else:
            low = middle
    report.figure("lu_b_worst_um", high * step * dbu, 2)

    for polygon in uncovered(nplus, ties, round(TIE_REACH_UM / dbu)).each():
        report.violations.append(f"LU.b Activ: N+ area at {place(polygon.bbox(), dbu)} is more than "
                                 f"{TIE_REACH_UM:g} um from a substrate tie")


def check_wide_metal(report, regions, dbu):
    for name, (number, rules) in WIDE_METAL.items():
        metal = regions[number]
        if metal.is_empty():
            report.lines.append(f"{report.cell} {name}: no shapes")
            continue
        for label, rule, space, width, run in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                report.lines.append(f"{report.cell} {name} {rule}: no line wider than {width:g} um")
                continue

            # as the kit's deck, a run counts when it passes the limit by 1 nm
            def pairs(distance):
                return metal.separation_check(wide, round(distance / dbu),
                                              min_projection=round((run + 0.001) / dbu))

            violations = list(pairs(space).each())
            found = violations + list(pairs(space * REACH_FACTOR).each())
            if not found:
                report.lines.append(f"{report.cell} {name} {rule}: no pair within "
                                    f"{space * REACH_FACTOR:g} um of a line wider than {width:g} um")
                continue
            # whole database units, so a spacing just under the rule never prints as meeting it
            report.figure(f"{name}_{label}_space_um", min(pair.distance() for pair in found) * dbu, 3)
            for pair in violations:
                report.violations.append(f"{rule} {name}: {pair.distance() * dbu:.3f} um, under "
                                         f"{space:g} um, at {place(pair.bbox(), dbu)}")


def check(path):
    layout, top = load(path)
    regions = read_layers(layout, top, path)
    report = Report(top.name)
    check_latchup(report, regions, layout.dbu)
    check_wide_metal(report, regions, layout.dbu)
    return report


def main(paths):
    if not paths:
        print("usage: rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            report = check(path)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(report.lines))
        for violation in report.violations:
            print(f"{report.cell} violation {violation}")
        if report.violations:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
