# Limiter shunt NMOS in its substrate-tie ring, written to build/gds/shunt.gds
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/shunt.py

import os

import pya

OUTPUT = "build/gds/shunt.gds"

# Clamp current is at most 0.78 mA. The kit's process specification (section "Maximum Current
# Densities", 11 years at 105 C) allows JMAXM1 = 1 mA/um on Metal1 wider than 0.36 um,
# IMAXM1 = 0.36 mA on Metal1 of 0.16 to 0.36 um, JMAXM2 = 2 mA/um on Metal2 wider than 0.3 um,
# JMAXVIA1 = 0.4 mA a via and JMAXCNT = 0.3 mA a contact.
RING_WIDTH = 1.0
DRAIN_BUS_WIDTH = 1.0
GATE_WIRE_WIDTH = 0.3

# device as the schematic has it
WIDTH = "12u"
LENGTH = "0.13u"
FINGERS = 6
FINGER_WIDTH = 2.0
FINGER_PITCH = 0.51
GATE_LENGTH = 0.13
STRIP_WIDTH = 0.16
STRIP_OFFSET = 0.07
GATE_OFFSET = 0.34
ACTIVE_LENGTH = 3.36

# kit rules used below
CONTACT = 0.16
CONTACT_SPACE = 0.2
VIA = 0.19
VIA_SPACE = 0.22
PSD_ENCLOSURE = 0.03

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("shunt")

layers = {name: layout.layer(layer, datatype) for name, (layer, datatype) in {
    "activ": (1, 0),
    "poly": (5, 0),
    "contact": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
}.items()}


def box(layer, left, bottom, right, top_edge):
    top.shapes(layers[layer]).insert(pya.DBox(left, bottom, right, top_edge))


def contact_row(left, right, y_center, size, space, layer):
    """As many cuts as fit between left and right, centred there."""
    count = int((right - left + space) / (size + space))
    start = (left + right) / 2 - (count * size + (count - 1) * space) / 2
    for k in range(count):
        x = start + k * (size + space)
        box(layer, x, y_center - size / 2, x + size, y_center + size / 2)
    return count


# transistor
device = layout.create_cell("nmos", "SG13_dev", {"w": WIDTH, "l": LENGTH, "ng": FINGERS})
top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, 0)))

strips = [STRIP_OFFSET + k * FINGER_PITCH for k in range(FINGERS + 1)]
gates = [GATE_OFFSET + k * FINGER_PITCH for k in range(FINGERS)]
sources = strips[0::2]
drains = strips[1::2]

# ring placement
# Inner edges sit 0.5 um off the device's diffusion: pSD must stay 0.3 um from the NFET gates
# (pSD.j) and 0.18 um from their N+ (pSD.d), and the gate strap at the top needs room.
ring_left = -0.5
ring_right = ACTIVE_LENGTH + 0.5
ring_bottom = -0.5
ring_top = 3.0

# gate strap
# The poly fingers are joined above the diffusion and contacted there, clear of the source and
# drain strips, which end at the diffusion's edge.
strap_bottom = 2.3
strap_top = 2.6
strap_middle = (strap_bottom + strap_top) / 2
strap_right = gates[-1] + GATE_LENGTH
box("poly", gates[0], strap_bottom, strap_right, strap_top)
for x in gates:
    box("poly", x, FINGER_WIDTH, x + GATE_LENGTH, strap_bottom)
contact_row(gates[0] + 0.07, strap_right - 0.07, strap_middle, CONTACT, CONTACT_SPACE, "contact")
gate_metal_left = ring_left + 0.3
box("metal1", gate_metal_left, strap_bottom + 0.02, strap_right + 0.05, strap_top - 0.02)

# gate exit
# The gate leaves on Metal2 across the left side of the ring and store across the right, so the
# two wires never meet and each port lies outside the ring for the level above.
via_left = gate_metal_left + 0.06
box("via1", via_left, strap_middle - VIA / 2, via_left + VIA, strap_middle + VIA / 2)
gate_end = ring_left - RING_WIDTH - 0.6
box("metal2", gate_end, strap_middle - GATE_WIRE_WIDTH / 2, via_left + VIA + 0.06, strap_middle + GATE_WIRE_WIDTH / 2)

# sources to the ring
# An inner source strip carries two fingers' current (0.26 mA of 0.78 mA), within IMAXM1 on
# the kit's 0.16 um strip, and runs straight down into the ring's Metal1.
for x in sources:
    box("metal1", x, ring_bottom, x + STRIP_WIDTH, 0)

# drains to the Metal2 bus
# Each drain strip carries two fingers' current (0.26 mA). It is widened to 0.21 um for the
# Via1 enclosure (V1.c), and two vias take it up to a bus that crosses the middle of the device
# over the source strips, which keeps store's wiring short.
bus_bottom = (FINGER_WIDTH - DRAIN_BUS_WIDTH) / 2
bus_top = bus_bottom + DRAIN_BUS_WIDTH
for x in drains:
    center = x + STRIP_WIDTH / 2
    box("metal1", center - 0.105, 0, center + 0.105, FINGER_WIDTH)
    for y in (FINGER_WIDTH / 2 - (VIA + VIA_SPACE) / 2, FINGER_WIDTH / 2 + (VIA + VIA_SPACE) / 2):
        box("via1", center - VIA / 2, y - VIA / 2, center + VIA / 2, y + VIA / 2)
store_end = ring_right + RING_WIDTH + 0.6
box("metal2", drains[0] - 0.2, bus_bottom, store_end, bus_top)

# substrate-tie ring
outer = pya.DBox(ring_left - RING_WIDTH, ring_bottom - RING_WIDTH, ring_right + RING_WIDTH, ring_top + RING_WIDTH)
inner = pya.DBox(ring_left, ring_bottom, ring_right, ring_top)
ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
top.shapes(layers["activ"]).insert(ring)
top.shapes(layers["metal1"]).insert(ring)
grown = pya.Region(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE).to_itype(layout.dbu))
shrunk = pya.Region(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE).to_itype(layout.dbu))
top.shapes(layers["psd"]).insert(grown - shrunk)

# One row of contacts along the middle of each side. The side rows stop short of the corners so
# that no two rows meet closer than the contact space.
middle = RING_WIDTH / 2
contact_row(outer.left + 0.2, outer.right - 0.2, outer.bottom + middle, CONTACT, CONTACT_SPACE, "contact")
contact_row(outer.left + 0.2, outer.right - 0.2, outer.top - middle, CONTACT, CONTACT_SPACE, "contact")
for x_center in (outer.left + middle, outer.right - middle):
    count = int((inner.height() - 0.4 + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE))
    start = inner.center().y - (count * CONTACT + (count - 1) * CONTACT_SPACE) / 2
    for k in range(count):
        y = start + k * (CONTACT + CONTACT_SPACE)
        box("contact", x_center - CONTACT / 2, y, x_center + CONTACT / 2, y + CONTACT)

# ports
# Labels on the pin purpose (8/2, 10/2), which the kit's Magic rules read as ports. gnd is
# labelled on the ring's bottom side, where the sources come in.
pins = {
    "gate": ("metal2", pya.DBox(gate_end, strap_middle - GATE_WIRE_WIDTH / 2, gate_end + 0.4, strap_middle + GATE_WIRE_WIDTH / 2)),
    "store": ("metal2", pya.DBox(store_end - 0.6, bus_bottom, store_end, bus_top)),
    "gnd": ("metal1", pya.DBox(outer.left, outer.bottom, outer.right, outer.bottom + RING_WIDTH)),
}
for name, (metal, pin) in pins.items():
    top.shapes(layers[f"{metal}_pin"]).insert(pin)
    top.shapes(layers[f"{metal}_pin"]).insert(pya.DText(name, pya.DTrans(pin.center().x, pin.center().y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
