"""Layers, vias and PCells of SG13G2 for the layout scripts (run under klayout -zz -r)."""
import os
import sys

import pya

DBU = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# via size, pitch in an array, and the pad of metal on each side of it
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_PITCH = {"Via1": 0.48, "Via2": 0.48, "Via3": 0.48, "Via4": 0.48, "TopVia1": 0.84}
VIA_ENCLOSURE = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42}

# Metal2 to Metal5 islands need 0.144 um2 (Mn.d), more than a bare via pad
MIN_PAD = 0.4


class Drawing:
    """One top cell, drawn in um, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[layer]).insert(box)

    def pcell(self, name, x, y, mirror=False, **params):
        """Places a PCell of SG13_dev with its origin at (x, y); mirror flips it about y = 0."""
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            sys.exit(f"SG13_dev has no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
        trans = pya.DCplxTrans(1.0, 0.0, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, name, x1, y1, x2, y2, pad=0.0):
        """An array of vias filling (x1, y1)-(x2, y2), with the metal on both sides."""
        size, pitch, enclosure = VIA_SIZE[name], VIA_PITCH[name], VIA_ENCLOSURE[name]
        index = VIAS.index(name)
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2 - size - (columns - 1) * pitch) / 2
        bottom = (y1 + y2 - size - (rows - 1) * pitch) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(name, x, y, x + size, y + size)
        for metal in METALS[index:index + 2]:
            grow = max(enclosure if metal != "TopMetal1" else VIA_ENCLOSURE["TopVia1"], pad)
            self.rect(metal, x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def stack(self, bottom, top, x, y, size=0.19):
        """Vias from metal `bottom` up to metal `top`, centred on (x, y)."""
        for name in VIAS[METALS.index(bottom):METALS.index(top)]:
            half = max(size, VIA_SIZE[name]) / 2
            pad = (MIN_PAD - VIA_SIZE[name]) / 2 if name != "TopVia1" else 0.1
            self.via(name, x - half, y - half, x + half, y + half, pad=pad)

    def label(self, metal, text, x1, y1, x2, y2):
        """A port: its pin shape and its text on the metal's pin purpose."""
        number = LAYERS[metal][0]
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(pin).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def strips(self, cell, layer):
        """The merged shapes of a placed PCell on one layer, as boxes in um, left to right."""
        region = pya.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        return sorted((box.to_dtype(DBU) for box in (p.bbox() for p in region.each())),
                      key=lambda box: (box.left, box.bottom))

    def merged(self, layer):
        """The top cell's shapes on one layer, merged, left to right."""
        region = pya.Region(self.top.begin_shapes_rec(self.layer[layer])).merged()
        return sorted(region.each(), key=lambda polygon: polygon.bbox().left)

    def write(self, path):
        """Flattens the PCells into the top cell, keeps only our own port texts, and writes GDS."""
        self.top.flatten(True)
        ports = {self.layout.layer(LAYERS[m][0], 2) for m in METALS}
        for index in self.layout.layer_indexes():
            if index in ports:
                continue
            texts = [s for s in self.top.shapes(index).each() if s.is_text()]
            for shape in texts:
                self.top.shapes(index).erase(shape)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


class Frame:
    """Draws in a local frame at (x, y), optionally flipped upside down about y = height / 2."""

    def __init__(self, drawing, x, y, flip=False, height=0.0):
        self.drawing, self.x, self.y, self.flip, self.height = drawing, x, y, flip, height

    def point(self, x, y):
        return self.x + x, self.y + (self.height - y if self.flip else y)

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(layer, *self.point(x1, y1), *self.point(x2, y2))

    def pcell(self, name, x, y, **params):
        return self.drawing.pcell(name, *self.point(x, y), mirror=self.flip, **params)

    def stack(self, bottom, top, x, y):
        self.drawing.stack(bottom, top, *self.point(x, y))

    def label(self, metal, text, x1, y1, x2, y2):
        (gx1, gy1), (gx2, gy2) = self.point(x1, y1), self.point(x2, y2)
        self.drawing.label(metal, text, min(gx1, gx2), min(gy1, gy2), max(gx1, gx2), max(gy1, gy2))


# Layers that a resistor PCell draws around its body and that its neighbours in a tight row
# would otherwise leave in slivers too narrow for their space rules (pSD, nSD, SalBlock, EXTBlock)
RESISTOR_MARKERS = [(14, 0), (7, 0), (28, 0), (111, 0)]


def resistor_row(drawing, name, x, y, count, pitch, **params):
    """`count` identical resistor PCells side by side from (x, y), one orientation, with their
    marker layers joined into one band each; returns each unit's (lower, upper) Metal1 head."""
    cells = [drawing.pcell(name, x + k * pitch, y, **params) for k in range(count)]
    heads = drawing.strips(cells[0], "Metal1")
    lower, upper = heads[0], heads[-1]

    # marker bands over the whole row
    for number in RESISTOR_MARKERS:
        layer = drawing.layout.layer(*number)
        region = pya.Region(cells[0].begin_shapes_rec(layer)).merged()
        for box in (polygon.bbox().to_dtype(DBU) for polygon in region.each()):
            band = pya.DBox(x + box.left, y + box.bottom, x + (count - 1) * pitch + box.right, y + box.top)
            drawing.top.shapes(layer).insert(band)

    return [(lower.moved(x + k * pitch, y), upper.moved(x + k * pitch, y)) for k in range(count)]


def mim_unit(drawing, x, y, side):
    """A cap_cmim of side um square with its MIM's lower left corner at (x, y); returns the MIM
    box and its TopMetal1 plate, in um."""
    cell = drawing.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    plate = drawing.strips(cell, "TopMetal1")[0].moved(x, y)
    return pya.DBox(x, y, x + side, y + side), plate


# gate contacts: Cont on GatPoly keeps 0.14 um from Activ (Cnt.e); its Metal1 pad keeps
# 0.18 um from the strips, which end at the Activ edge (M1.b)
GATE_CONTACT_GAP = 0.26
CONTACT = 0.16
POLY_ENCLOSURE = 0.07
CONTACT_PAD = 0.05
STUB = 0.16


class Fingers:
    """A multi-finger MOS PCell whose strips and gates are wired one at a time, in um."""

    def __init__(self, drawing, kind, x, y, finger, length, count):
        self.drawing, self.x, self.y = drawing, x, y
        self.cell = drawing.pcell(kind, x, y, w=f"{finger * count:.3f}u", l=f"{length}u", ng=count)
        self.bottom, self.top = y, y + finger
        self.strips = [box.moved(pya.DVector(x, y)) for box in drawing.strips(self.cell, "Metal1")]
        self.gates = [box.moved(pya.DVector(x, y)) for box in drawing.strips(self.cell, "GatPoly")]
        self.left = self.strips[0].left
        self.right = self.strips[-1].right

    def strip_x(self, index):
        return self.strips[index].center().x

    def gate_x(self, index):
        return self.gates[index].center().x

    def strip_to(self, index, y, metal="Metal2"):
        """Metal1 from strip index straight up or down to y, with vias there up to metal."""
        x = self.strip_x(index)
        edge = self.top if y > self.top else self.bottom
        self.drawing.rect("Metal1", x - STUB / 2, edge, x + STUB / 2, y)
        if metal != "Metal1":
            self.drawing.stack("Metal1", metal, x, y)

    def gate_contact(self, index, above=True):
        """A poly pad, one contact and its Metal1 pad beyond the gate's end; returns its centre."""
        gate = self.gates[index]
        x = gate.center().x
        half = max(gate.width(), CONTACT + 2 * POLY_ENCLOSURE) / 2
        if above:
            low = self.top + GATE_CONTACT_GAP
            self.drawing.rect("GatPoly", x - half, gate.top, x + half, low + CONTACT + POLY_ENCLOSURE)
        else:
            low = self.bottom - GATE_CONTACT_GAP - CONTACT
            self.drawing.rect("GatPoly", x - half, low - POLY_ENCLOSURE, x + half, gate.bottom)
        y = low + CONTACT / 2
        self.drawing.rect("Cont", x - CONTACT / 2, low, x + CONTACT / 2, low + CONTACT)
        pad = CONTACT / 2 + CONTACT_PAD
        self.drawing.rect("Metal1", x - pad, y - pad, x + pad, y + pad)
        return x, y

    def gate_to(self, index, y, metal="Metal2"):
        """The gate's contact on the side of y, Metal1 from it to y, and vias there up to metal."""
        x, y_contact = self.gate_contact(index, above=y > self.top)
        self.drawing.rect("Metal1", x - STUB / 2, y_contact, x + STUB / 2, y)
        if metal != "Metal1":
            self.drawing.stack("Metal1", metal, x, y)


def bus(drawing, metal, x1, x2, y, width=0.4):
    """A straight horizontal wire centred on y."""
    drawing.rect(metal, x1, y - width / 2, x2, y + width / 2)


def column(drawing, metal, x, y1, y2, width=0.4):
    """A straight vertical wire centred on x."""
    drawing.rect(metal, x - width / 2, y1, x + width / 2, y2)


# Pin access for rows of small devices. Every strip and gate is lifted to Metal3 on the spot,
# a Metal3 line takes it to a Metal2 track of its net beside the row, and the tracks of one net
# in different channels meet on a Metal4 spine.

LINE = 0.3        # Metal3 lines and Metal2 tracks
TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
POLY_ENDCAP = 0.18  # how far the PCells' poly runs past the active


def _square(drawing, layer, x, y, half_x, half_y):
    drawing.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def terminals(drawing, cell, x, y):
    """Strip centres and gate boxes of a placed MOS or tap PCell, in um, left to right."""
    strips = [box.moved(pya.DVector(x, y)) for box in drawing.strips(cell, "Metal1")]
    gates = [box.moved(pya.DVector(x, y)) for box in drawing.strips(cell, "GatPoly")]
    if gates:
        middle = (gates[0].bottom + gates[0].top) / 2
        points = [(box.center().x, middle) for box in strips]
    else:
        points = [(box.center().x, box.center().y) for box in strips]
    return points, gates


def strip_tap(drawing, x, y):
    """Via1 and Via2 stacked on a Metal1 strip, which is widened for Via1's enclosure."""
    _square(drawing, "Metal1", x, y, 0.105, 0.225)
    _square(drawing, "Via1", x, y, 0.095, 0.095)
    _square(drawing, "Metal2", x, y, 0.15, 0.26)
    _square(drawing, "Via2", x, y, 0.095, 0.095)


def gate_tap(drawing, gate):
    """A poly pad with one contact just past a gate's end, lifted to Metal3; returns its point."""
    active_top = gate.top - POLY_ENDCAP
    x = gate.center().x
    pad_bottom = active_top + 0.33
    drawing.rect("GatPoly", gate.left, gate.top - 0.01, gate.right, pad_bottom + 0.01)
    drawing.rect("GatPoly", min(gate.left, x - 0.15), pad_bottom, max(gate.right, x + 0.15),
                 pad_bottom + 0.3)
    drawing.rect("Cont", x - 0.08, active_top + 0.40, x + 0.08, active_top + 0.56)
    drawing.rect("Metal1", x - 0.13, active_top + 0.35, x + 0.13, active_top + 0.95)
    y = active_top + 0.75
    _square(drawing, "Via1", x, y, 0.095, 0.095)
    _square(drawing, "Metal2", x, y, 0.15, 0.26)
    _square(drawing, "Via2", x, y, 0.095, 0.095)
    return x, y


def drop(drawing, x, y_from, y_to):
    """A Metal3 line from a lifted terminal to a Metal2 track at y_to, with its Via2 there."""
    drawing.rect("Metal3", x - LINE / 2, min(y_from, y_to) - 0.16, x + LINE / 2,
                 max(y_from, y_to) + 0.16)
    _square(drawing, "Via2", x, y_to, 0.095, 0.095)


def track(drawing, x1, x2, y):
    drawing.rect("Metal2", x1 - 0.16, y - LINE / 2, x2 + 0.16, y + LINE / 2)


class Channel:
    """Metal2 tracks, one a net, stacked from `start` away from a row in `direction` (+1 or -1)."""

    def __init__(self, start, direction):
        self.start, self.direction = start, direction
        self.nets = []
        self.reach = {}

    def add(self, net, x):
        if net not in self.nets:
            self.nets.append(net)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def y(self, net):
        return self.start + self.direction * self.nets.index(net) * TRACK_PITCH

    def end(self):
        """The far edge of the last track."""
        return self.start + self.direction * ((len(self.nets) - 1) * TRACK_PITCH + LINE / 2)
