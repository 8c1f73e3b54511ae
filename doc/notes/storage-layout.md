# Storage layout

`layout/storage.py` draws the 200 pF storage (`make layout` writes `build/gds/storage.gds`) as
the cell has it: 40 identical cap_cmim units of 57.74 um square, 5 pF each, in five rows of
eight. Every lower plate is gnd, so the PCells' Metal5 plates are merged into one sheet under
the whole array, with a strip below it that holds the gnd label and a small substrate tie. Each
top plate is store. A 10 um TopMetal1 tab takes every unit up into a 2 um store bus in the gap
above its row, and a spine on the left joins the five buses and carries the store label.

| Port | Layer | Where |
|---|---|---|
| store | TopMetal1 pin | lower end of the spine on the left |
| gnd | Metal5 pin | strip below the array, on the right |

The spacings come from the kit's MIM and TopMetal1 rules. Columns stand 1.2 um apart, twice
the MIM space (MIM.b), which keeps neighbouring top plates 2.24 um apart against TopMetal1's
1.64 um (TM1.b). A bus between two rows is 1.72 um from the top plates on both sides and 1.2 um
from the MIMs (MIM.e asks 0.6 um), so the row gap is 4.4 um. Each unit holds 3,334 um2 of MIM,
under the 5,625 um2 allowed for one MIM device (MIM.g). The 133,356 um2 of the array and the
rectifier's 18,930 um2 stay under the 174,800 um2 that the kit recommends as the most MIM on a
chip (MIM.gR).

Nothing in the script sets a guard: KLayout's `cmim` PCell has no such parameter, and 'guard 1'
belongs to Magic's own capacitor generator, which we do not use. LVS reads every unit as
cap_cmim, as the cell has it.

## Checks

`signoff run signoff/storage.toml` ended SIGNOFF PASS: no DRC violation, LVS matched (40
devices and 2 ports), the capacitance rows met, and the storage_unit fault caught.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| capacitance (pF) | 201.02 | 220.99 | 181.06 |
| its row | 197 to 203 | 216.7 to 223.3 | 177.3 to 182.7 |

These come from the extracted storage (`benches/storage.sp`): 1 uA from a 1.2 V source into
store, and the capacitance from the rise between 2 and 10 us. The units hold 200.4 pF at tt
(1.5 fF/um2 and 40 aF/um of edge) and the wiring adds 0.62 pF. The kit's cap corners scale the
MIM's area capacitance by 1.1 at ss_cold and by 0.9 at ff_hot.

| Figure | Value |
|---|---|
| Area (`storage.area_um2`) | 148,163 um2, 474.1 um x 312.5 um |
| Wiring (`storage.wiring_fF`) | 618 fF, all of it store to gnd |

## Failures met while drawing

**The capacitance row.** The first row asked for 200 pF within 10% at every corner and missed at
ss_cold with 220.99 pF, since the kit's cap corners alone move the MIM by 10% either way. A second
row of 12% passed, and also passed a drawing of 39 units (196.0, 215.5 and 176.5 pF), so it
could not see a lost unit. The storage now has one row a corner, 200 pF times the kit's factor
(1.0, 1.1 and 0.9) within 1.5%, which a unit more or less (2.5%) fails.

DRC and LVS passed at the first run of the script.

## The storage_unit fault

`tests/faults/storage_unit.patch` drops the TopMetal1 tab of one unit, the sixth from the left
in the third row from the bottom, so its top plate floats. It applies cleanly to the committed
tree. In a copy with the patch applied and the layout redrawn, LVS failed ("cap_cmim: 2 in the
layout, 1 in the schematic (parallel ones as one)", with the floating plate as an unmatched
net), so the fault is listed with `fails = "lvs"`. The capacitance rows would catch it too (a
unit is 2.5%), but LVS names the floating plate. `signoff run signoff/storage.toml` plants it and reports it
caught by LVS.

## Open

TopMetal1 covers 91% of the block (134,620 of 148,163 um2), and the kit asks for at most 70%
over the chip (TM1.d). Over the seven drawn blocks it is 167,143 of 209,518 um2 of outline
(79.8%), and their MIM adds up to 166,525 um2, 95% of the 174,800 um2 that the kit recommends
as the most on a chip (MIM.gR): the storage 133,356 um2, the rectifier 18,930 and the OTA
14,019. signoff runs density rules only on a finished tile, so this stands in
`signoff/pending` for the core's floorplan.

## In the harvester

A scratch copy of `signoff/harvester.toml` (build/scratch-divstore.toml, not committed) added the
divider and the storage with their layouts and `parasitics = "c"`, beside the drawn rectifier and
shunt. Each bench ran with `signoff sim build/scratch-divstore.toml BENCH --corner CORNER
--samples 0 -j 1` and its own `--out`, so the mismatch rows were read on the nominal devices
only. The same benches on `signoff/harvester.toml`, with both blocks as schematics, are in the
last column; clamp was not run again there, and its column gives the README's CI figures.

| Row | Limit | Corner | Both blocks extracted | Both blocks schematic |
|---|---|---|---|---|
| iq | ≤ 1.5 uA | tt | 0.99401 | 0.99401 |
| limiter_onset | ≥ 1.21 V | tt, ss_cold, ff_hot | 1.2233, 1.2253, 1.2214 | the same |
| limiter_clamp100 | ≤ 1.245 V | tt, ss_cold, ff_hot | 1.2294, 1.2297, 1.2300 | the same |
| limiter_clamp | ≤ 1.28 V | tt, ss_cold, ff_hot | 1.2358, 1.2350, 1.2382 | the same |
| limiter_hold_onset | ≤ 1 % | tt, ss_cold, ff_hot | 0.0062, 0.0000097, 0.411 | the same |
| pg_rise | 1.0 to 1.2 V | tt | 1.0994 | 1.0994 |
| pg_hysteresis | ≥ 0.1 V | tt | 0.20046 | 0.20042 |
| clamp_store | ≤ 1.3 V | tt | 1.2924 | 1.293 |
| clamp_device | ≤ 1.5 V | tt | 1.1434 | 1.143 |
| shunt_end | ≥ 10 uA | tt | 135.2 | 135.1 |

Every row is met. The DC benches cannot see the blocks' wiring, and the ratios are those of the
schematic, so iq and limstatic agree to every printed digit. The clamp run's restart peak, 7.6 mV
under clamp_store, is where the storage's extra 0.6 pF and the divider's lighter taps could have
shown, and it moved by less than a millivolt. well_min_clamp read -0.2589 V in the same clamp
run, the dip that `signoff/pending` already holds as unmet.

With `tests/faults/divider_tap.patch` applied to a copy of the tree and the layout redrawn, iq in
the same scratch configuration read 1529 uA at tt, so the iq row catches the fault with the
divider extracted, once the fault's entry rebuilds the layout.
