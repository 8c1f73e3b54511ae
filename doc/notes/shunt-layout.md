# Drawn shunt

The shunt is the schematic's lv NMOS of 12/0.13 um in six 2 um fingers, drawn by
`layout/shunt.py` with the kit's `nmos` PCell inside a substrate-tie ring. The PCell joins no
terminals, so the script adds a poly strap with one row of contacts above the fingers for the
gate, takes the three drain strips up through two Via1 each to a Metal2 bus that crosses the
device, and runs the four source strips straight down into the ring's Metal1. The gate leaves
on Metal2 across the left side of the ring and store across the right side. The ring is gnd.

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/shunt.py
python3 tools/layout_png.py build/gds/shunt.gds doc/shunt_layout.png
```

The clamp carries at most 0.78 mA. The kit's process specification (SG13G2 Process
Specification, section "Maximum Current Densities", 11 years at 105 C) gives the limits that
size the wiring:

| Path | Drawn | Current at 0.78 mA | Limit |
|---|---|---|---|
| drain bus, Metal2 | 1.0 um | 0.78 mA | JMAXM2, 2 mA/um above 0.3 um, so 2 mA |
| ring, Metal1 | 1.0 um | 0.78 mA | JMAXM1, 1 mA/um above 0.36 um, so 1 mA |
| each drain or inner source strip, Metal1 | 0.21 and 0.16 um | 0.26 mA | IMAXM1, 0.36 mA from 0.16 to 0.36 um |
| Via1 on the drains | 6 | 0.13 mA each | JMAXVIA1, 0.4 mA a via |
| contacts on each strip | 6 | 0.043 mA each | JMAXCNT, 0.3 mA a contact |

The drain strips are widened from the PCell's 0.16 um to 0.21 um where the vias land, for the
Via1 enclosure (V1.c). The ring's inner edge is 0.5 um from the device's diffusion, which keeps
pSD 0.3 um from the gates (pSD.j) and leaves room for the gate strap.

## Ports

| Port | Layer | Where |
|---|---|---|
| store | Metal2 pin (10/2) | right end of the drain bus, outside the ring |
| gate | Metal2 pin (10/2) | left end of the gate wire, outside the ring |
| gnd | Metal1 pin (8/2) | bottom side of the tie ring |

We tried the three label purposes on copies of the tree, each with `signoff extract
signoff/shunt.toml shunt` and `signoff run signoff/shunt.toml --only lvs`. Labels on the pin
purpose (8/2, 10/2) come out of Magic as ports (`port` lines in the `flat.ext` that signoff
leaves in `build/signoff/shunt/cells/shunt/`, and ports on Magic's own subcircuit). Labels on
the text purpose (8/25, 10/25) and on the drawing purpose (8/0, 10/0) only name nets, and
Magic's subcircuit has no ports. LVS matched in all three cases, since signoff names the nets
from the labels, but the layout keeps the pin purpose so that the ports are ports in Magic too.

## Checks

`signoff run signoff/shunt.toml --only drc,lvs` found no DRC violation and matched the
layout (1 device and 3 ports after the six fingers are merged), with an area of 42.0 um2.
Density and antenna rules were not run. Both passed at the first run of the script, so no DRC
rule or LVS mismatch had to be mended.

`signoff extract signoff/shunt.toml shunt` writes six devices of 2/0.13 um (three of them with
gnd on the drain side, which makes no difference to a symmetric device) and three wiring
capacitors:

| Net pair | Capacitance |
|---|---|
| gnd to store | 2.10 fF |
| gate to gnd | 1.47 fF |
| gate to store | 0.22 fF |

So extraction adds 2.32 fF at store and 1.69 fF at the gate, against 200 pF at store and the
OTA's 5 fF estimated load on the gate net.

## Clamp bench after extraction

What failed: the first run of `signoff sim signoff/shunt.toml clamp --corner tt --samples 0` on
the extracted shunt gave no figure ("no such vector ishunt"). The bench read the shunt current
as `@n.xdut.xshunt.xm1.nsg13_lv_nmos[ids]`, and the extracted cell has no XM1, only X0 to X5.
signoff renumbers extracted devices, and a probe of a device that is not there is an ngspice
error, which voids the run, so the bench cannot simply probe a list of likely names.

Fix: the bench now holds a replica of the shunt cell outside the harvester. Two VCVS copy the
store and gate voltages onto it, and a 0 V source in series with its store terminal reads its
current. Nothing is placed between the blocks, and the replica is whatever `shunt` signoff
supplies, schematic or extracted. The replica's terminal current also holds the capacitive
currents of its drain, which average out over the 500 ns end window that `shunt_end_ua` is
taken from. Under mismatch the replica would draw its own devices, but the clamp bench runs no
samples.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| shunt_end_ua, device's ids, schematic | 114.5 | 115.5 | 117.6 | CI run of c456f95 (README) |
| shunt_end_ua, replica, schematic | 114.50 | 115.64 | 117.60 | `signoff sim signoff/harvester.toml clamp --corner CORNER --samples 0` |
| shunt_end_ua, replica, extracted shunt | 114.51 | 115.31 | 117.60 | `signoff sim signoff/shunt.toml clamp --corner CORNER --samples 0` |
| clamp_store (V), schematic | 1.2428 | 1.2570 | 1.2443 | harvester configuration, as above |
| clamp_store (V), extracted shunt | 1.2428 | 1.2574 | 1.2444 | shunt configuration, as above |

The cells and the bench of commit c456f95 are those used here, apart from the replica. The
replica reads what the device's own ids read there to the printed digit at tt and ff_hot, and
0.14 uA higher at ss_cold. We put that down to the replica's extra nodes, which change ngspice's
time steps, but did not trace it further.

On the extracted shunt at tt the rectifier's devices peak at 1.091 V, as on the schematic. The cold run still settles at 1.016 V, the
fall after power-good of the limiter of that commit, which the rebuilt limiter no longer shows
(doc/notes/limiter.md).

The whole `signoff run signoff/shunt.toml -j 2` (lock, DRC, LVS, extraction and clamp at the
three corners, no mismatch) ended SIGNOFF PASS, with clamp_store at 1.2428, 1.2574 and 1.2444 V
at tt, ss_cold and ff_hot on the extracted shunt and 3.79 fF of wiring in all (pex).

The limiter's own benches (`benches/limiter.sp`, `benches/limstate.sp`) still read
`@n.xshunt.xm1.nsg13_lv_nmos[ids]`. They run under `extra/harvester.toml`, where the shunt is
still the schematic.

Every run above used the 63 nH match of the design before the rectifier was drawn. In the CI run
of 00a033f, with the 49 nH match, the shunt's configuration gave clamp_store at 1.258, 1.259 and
1.278 V at tt, ss_cold and ff_hot (the rest of the harvester schematic), and the harvester's, with
both cores extracted, 1.258, 1.257 and 1.244 V with 135.1, 134.5 and 138.5 uA in the shunt at
the end of the run.
