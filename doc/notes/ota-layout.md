# OTA layout

`layout/ota.py` draws the limiter's amplifier with the kit's PCells. One n-well holds the input
pair as a single row of 44 PMOS fingers of 0.4/2 um, the bias leg and the tail as one two-finger
PMOS of 2/4 um at the pair's right end, and an n-well tap along its top that carries store. The
mirror sits above the well as a row of four 0.5/8 um NMOS fingers between two off fingers, each
in its own diffusion, under its own substrate-tie
rail. The hold's three NMOS (Mhn, Mh, Mg) sit under the right end of the pair with their own tie
rail, and Rz's eight units stand upright right under them. Below the rows the capacitors stand
with their upper edges in line: Ck's four units in a square under the pair, and Cx, Cl and Cc to
the right of Rz.

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py
python3 tools/layout_png.py build/gds/ota.gds doc/ota_layout.png
```

## Matching

The pair's fingers go in drain-sharing pairs, each pair one device, in the order BAABBAABBA B
ABBAABBAAB (A for M1, 20 fingers, and B for M2, 22 fingers). The order reads the same from both
ends, so both devices have their centroid on the middle pair, and each device has as many
fingers with the drain on the left as on the right. 0.4 um units make the designed 10% between
M2 and M1 exact. The mirror is ABBA (A for M3) in four 0.5/8 um fingers, with the drains of M3
at both ends of the working fingers and M4's shared in the middle. Each row ends in an off
finger on both sides: in the pair it shares the end strip, with gate and outer strip on store,
and in the mirror it stands in its own diffusion, wholly on gnd (below). Every
finger of both rows has the same orientation. The hold and the turn-on sit on the pair's side
away from the mirror, and the bias leg and the tail share one diffusion.

The cell shows every unit as its own instance: 42 pair fingers, four mirror fingers, four off
fingers, Rz as eight 0.5/85 um units in series, and Ck as four 57.5 um units. Ck had to be
split, since the kit's cmim PCell stops at 8 pF (about 73 um square) and Ck is 19.8 pF. Cc, Cx
and Cl are drawn whole. The electrical totals are the schematic's.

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
also includes the cell files that a configuration listing the OTA alone does not supply. Before
drawing we compared the two ways on the schematic at tt (`signoff sim signoff/harvester.toml
limstatic --corner tt --schematic --samples 0`):

| Figure | Device probes | Leads |
|---|---|---|
| onset_v | 1.2233 | 1.2233 |
| clamp100_v | 1.2294 | 1.2294 |
| clamp_v | 1.2358 | 1.2358 |
| hold_onset_pct | 0.0062281 | 0.0062286 |
| tail_onset_na | 123.68 | 123.68 |

Splitting the pair and the mirror into their units moved the same run to an onset of 1.2228 V, a
clamp at 100 uA of 1.2280 V and at 1 mA of 1.2335 V.

## Failures met while drawing

**The restart peak rose.** The first drawing passed DRC and LVS at once, but the clamp bench
with the OTA extracted peaked at 1.2974 V on the restart, against 1.2828 V with the same cell as
a schematic, which used 14.6 mV of the 17 mV left under clamp_store's 1.3 V. Two scratch runs of
the schematic cell with 30 fF added to one node told the nodes apart. The peak rose by 13.5 mV
with the load on out and by 0.2 mV with it on d1. So the shunt gate's own wiring was the cause,
about 0.45 mV a fF, since the turn-on has to lift it by 0.5 V. The first drawing gave out 35 fF,
most of it in a 73 um wire from the hold to Rz at the far right beside the ncc wire, and in the
pair's out wire between d1 and cs. inp also ran beside inn for the whole pair, 13 fF from
tap_lim to vref, which lags tap_lim behind store in a rise as the divider's own capacitance
does.

We moved Rz under the hold, so its out end is 2 um from the pair's out column, moved cs between
d1 and out and the out wire 0.8 um further from cs, and put a store wire between inp and inn.
out now carries 21.4 fF in all, and tap_lim couples mostly to store (22.5 fF) rather than to
vref (1.7 fF). The peak fell to 1.2930 V after the wire changes and to 1.2882 V with Rz moved
(each `signoff sim build/scratch-ota.toml clamp --corner tt --samples 0`).

**inn shorted to gnd.** After the store wire went in between inp and inn, LVS failed with "the
ports inn and gnd are shorted". The Metal1 pads of the last inn gates, now on a lower wire,
reached the hold's tie rail. The rail was moved 0.6 um further down.

**The onset fell at ff_hot.** With every block extracted, limiter_onset at ff_hot read 1.20864 V
at its worst of 30 samples, under its 1.21 V, and the nominal onset there was 1.2183 V against
1.2214 V on the landed cell. The drawn schematic gave the same 1.2184 V, so the wiring was not
the cause. The mirror's off fingers shared the outer d1 strips, with gate and source on gnd, and
at 85 C they leaked from d1, which starves the mirror and lifts the gate. Without them the
schematic read 1.2215 V; without the pair's off fingers, which sit on cs, it still read
1.2184 V (`signoff sim` of limstatic at ff_hot, `--samples 0`, on scratch copies of the cell).
Each mirror off finger now has its own diffusion, wholly on gnd, 0.5 um from the row, so LVS
drops it as shorted. The onset at ff_hot is 1.2215 V nominal and 1.2118 V at its worst of 30
samples (1.2129 and 1.2147 V at tt and ss_cold), every block extracted.

## The ota_pair_finger fault

`tests/faults/ota_pair_finger.patch` turns the tenth letter of PAIRS from A to B, so the pair of
fingers just left of the middle one is drawn as M2 and the row holds 18 fingers of M1 and 24 of
M2 where the cell has 20 and 22. In a copy of the tree with the patch applied and the layout
redrawn, `signoff run signoff/ota.toml --only drc,lvs` passed DRC and failed LVS on the widths
(M1 7.2 um against 8 um, M2 9.6 um against 8.8 um), and `signoff run signoff/ota.toml` now
plants it and reports it caught by LVS.

## Results

`signoff run signoff/ota.toml` ends SIGNOFF PASS in the CI run of 0a0f17e: no DRC violation,
LVS matched (the mirror's two off fingers, wholly on gnd, dropped as shorted), limiter_onset met
over 30 mismatch samples at each corner and limiter_pm from the loop bench, with the OTA
extracted and every other block schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| limstatic.onset_v, worst of 30 samples (row, at least 1.21 V) | 1.215 | 1.217 | 1.214 |
| loop.pm_deg (row, at least 45 deg) | 61.9 | 71.0 | 55.6 |

| Layout figure | Value |
|---|---|
| Area (ota.area_um2) | 27,644 um2, Ck alone about half |
| Wiring capacitance (ota.wiring_fF) | 401.6 fF, 215.8 fF of it on store |

Per node, from `signoff extract signoff/ota.toml ota`, summing every capacitor on the node. The
schematic carried an estimated 5 fF on cs, d1, out, ncc and h.

| Node | To gnd (fF) | In all (fF) |
|---|---|---|
| out | 4.3 | 21.4 |
| d1 | 12.7 | 34.1 |
| cs | 20.4 | 66.2 |
| ncc | 7.8 | 11.7 |
| h | 4.2 | 6.8 |
| inp | 7.4 | 36.3 |
| inn | 9.9 | 33.5 |

`python3 layout/rules.py build/gds/ota.gds` is clean, with every N+ area within 4.0 um of a
substrate tie.

## In the harvester

A scratch copy of `signoff/harvester.toml` (build/scratch-ota.toml, not committed) lists the OTA
and the bias with their layouts beside the rectifier and the shunt, so these runs simulate all
four extracted and the other blocks as schematics. Each is `signoff sim build/scratch-ota.toml
BENCH --corner CORNER --samples 0`, so the mismatch rows ran without samples. The column
"before" is the README's tt figure, with the OTA's old cell and its estimated wire loads as a
schematic.

| Row | Limit | Extracted, tt | Before, tt |
|---|---|---|---|
| limiter_onset | ≥ 1.21 V | 1.2228 | 1.215 (worst of 30 samples) |
| limiter_clamp100 | ≤ 1.245 V | 1.2280 | 1.237 (worst of 30 samples) |
| limiter_clamp | ≤ 1.28 V | 1.2335 | 1.244 (worst of 30 samples) |
| limiter_hold_onset | ≤ 1 % | 0.0062 | 0.01261 (worst of 30 samples) |
| limiter_pm | ≥ 45 deg | 61.60 | 63.14 |
| iq | ≤ 1.5 uA | 0.9936 | 0.994 |
| clamp_store | ≤ 1.3 V | 1.2882 | 1.293 |
| clamp_device | ≤ 1.5 V | 1.1416 | 1.143 |
| shunt_end | ≥ 10 uA | 133.7 | 135.1 |
| well_min_clamp | ≥ -0.1 V | -0.259 (unmet, pending) | -0.2589 |
| harvest_0dbm | ≤ 100 us | 1.613 | 1.615 |
| cold0_sag | ≤ 30 mV | 0.62 | 0 |
| cold0_end | ≥ 1.2 V | 1.2288 | 1.23 |
| cold0_rise_shunt | ≤ 5 uA | 0.271 | 0.2815 |

limstatic at ss_cold and ff_hot, extracted, gave an onset of 1.2246 and 1.2184 V, clamp at 100
uA 1.2283 and 1.2258 V, clamp at 1 mA 1.2328 and 1.2329 V, and a hold current at the onset of
1.0e-5 and 0.408% of the tail. The loop at ff_hot, the corner with the least margin, gave 52.3
degrees (56.17 before). The clamp bench at ff_hot gave a peak of 1.2888 V (1.291 before).
pce953, band880, band960, load200k and the mismatch samples were not run.
