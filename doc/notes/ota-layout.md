# OTA layout

`layout/ota.py` draws the limiter's amplifier with the kit's PCells. One n-well holds the input
pair as a single row of 44 PMOS fingers of 0.4/2 um, the bias leg and the tail as one two-finger
PMOS of 2/4 um at the pair's right end, and an n-well tap along its top that carries store. The
mirror sits above the well as one row of six 0.5/8 um NMOS fingers under its own substrate-tie
rail. The hold's three NMOS (Mhn, Mh, Mg) sit under the right end of the pair with their own
tie rail. Below them the capacitors stand in one row with their upper edges in line: Ck's four
units in a square under the pair, then Cx, Cl and Cc, and Rz's eight units stand upright at the
right end.

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py
python3 tools/layout_png.py build/gds/ota.gds doc/ota_layout.png
```

## Matching

The pair's fingers go in drain-sharing pairs, each pair one device, in the order
BAABBAABBA B ABBAABBAAB (A for M1, 20 fingers, and B for M2, 22 fingers). The order reads the
same from both ends, so both devices have their centroid on the middle pair, and each device has
as many fingers with the drain on the left as on the right. 0.4 um units make the designed 10%
between M2 and M1 exact. The mirror is ABBA (A for M3) in four 0.5/8 um fingers, with the
drains of M3 at both ends of the working fingers and M4's shared in the middle. Each row ends in
an off finger on both sides: gate and outer strip on store in the pair, on gnd in the mirror.
Every finger of both rows has the same orientation. The hold and the turn-on sit on the pair's
side away from the mirror, and the bias leg and the tail share one diffusion.

The cell shows every unit as its own instance: 42 pair fingers, four mirror fingers, four off
fingers, Rz as eight 0.5/85 um units in series, and Ck as four 57.5 um units. Ck had to be split,
since the kit's cmim PCell stops at 8 pF (about 73 um square) and Ck is 19.8 pF. Cc, Cx and Cl
are drawn whole. The electrical totals are the schematic's.

## Wiring

Every strip and gate leaves its row on its own Metal1 stub to a horizontal Metal2 wire: the
drains and sources above the pair, its gates below it. Metal3 columns carry d1 and out up to the
mirror and down to the hold, and each capacitor's top plate is reached from its net's wire by a
Metal3 column and a TopMetal1 tab. Store reaches every lower plate through one Metal5 sheet, fed
from the n-well tap rail. The two tie rails are gnd and are joined on Metal4. The hold's sources
have their own wire to the hold port and tap nothing, so gnd is the only net on the substrate.

| Port | Layer | Where |
|---|---|---|
| store | Metal1 pin | left end of the n-well tap rail |
| inp | Metal2 pin | left end of the pair's M1 gate wire |
| inn | Metal2 pin | left end of the pair's M2 gate wire |
| out | Metal2 pin | left end of the pair's out wire |
| nb | Metal2 pin | right end of the bias leg's wire |
| gnd | Metal1 pin | left end of the mirror's tie rail |
| hold | Metal2 pin | left end of the hold's source wire |

## The hold port

benches/limstatic.sp used to read the hold's current and the tail's by device name
(`@n.xota.xmh...`), which an extracted cell no longer has. Mh and Mg now return to a seventh
port, hold, which `cells/harvester.spice` and every deck that holds the OTA tie to gnd;
limstatic ties it through a 0 V source and reads the hold current there. It reads the tail as
the OTA's store-lead current less its nb-lead current, each through its own 0 V source. The deck
also includes the cell files that a configuration listing the OTA alone does not supply.
Before drawing we compared the two ways on the schematic at tt
(`signoff sim signoff/harvester.toml limstatic --corner tt --schematic --samples 0`):

| Figure | Device probes | Leads |
|---|---|---|
| onset_v | 1.2233 | 1.2233 |
| clamp100_v | 1.2294 | 1.2294 |
| clamp_v | 1.2358 | 1.2358 |
| hold_onset_pct | 0.0062281 | 0.0062286 |
| tail_onset_na | 123.68 | 123.68 |

Splitting the pair and the mirror into their units moved the same run to an onset of 1.2228 V,
a clamp at 100 uA of 1.2280 V and at 1 mA of 1.2335 V.

## Failures met while drawing

**inn shorted to gnd.** After the gate wires were rearranged, LVS failed with "the ports inn
and gnd are shorted". The Metal1 pads of the last inn gates, now on a lower wire, reached the
hold's tie rail. The rail was moved 0.6 um further down.

**The restart peak rose.** The first drawing passed DRC and LVS at once, but the clamp bench
with the OTA extracted (scratch configuration, tt) peaked at 1.2974 V on the restart, against
1.2828 V with the same cell as a schematic: 14.6 mV of the 17 mV left under clamp_store's 1.3 V.
Two Metal2 wires ran side by side along the whole pair. inp beside inn added 13 fF from tap_lim
to vref, which lags tap_lim behind store in a rise, as the divider's own capacitance does and
as Cl is there to undo. d1 beside out added 12.5 fF across the mirror. We put a store wire
between inp and inn and moved cs between d1 and out, so tap_lim now couples to store (22.5 fF)
and hardly to vref (1.7 fF), and out to cs, which follows store in a rise. The peak fell to
1.2930 V.

## Results

`signoff run signoff/ota.toml` ends SIGNOFF PASS: no DRC violation, LVS matched (70 devices and
7 ports), and limiter_onset met with the OTA extracted and every other block schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| limstatic.onset_v (row, at least 1.21 V) | 1.2228 | 1.2246 | 1.2183 |

| Layout figure | Value |
|---|---|
| Area (ota.area_um2) | 27,674 um2, Ck alone about half |
| Wiring capacitance (ota.wiring_fF) | 413.7 fF |

`python3 layout/rules.py build/gds/ota.gds` is clean, with every N+ area within 4.0 um of a
substrate tie.
