# Drawn power-good comparator

`layout/pgood.py` draws the comparator of `cells/pgood.spice` in four rows of the kit's MOS
PCells, bottom to top: the small NMOS, the input pair, the loads and the small PMOS. The three
capacitors sit in the room to the right of the short rows.

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pgood.py
python3 tools/layout_png.py build/gds/pgood.gds doc/pgood_layout.png
```

## Matching

The input pair is one 10-finger nmos of 2u/2u fingers in the order D AABBBBAA D, with M1 on A
and M2 on B. Each side has one drain strip towards each end of the row, so both sides share the
row's centre and have as many fingers with the drain on the left as on the right. The two end
dummies are shorted on nb.

The loads are cut into 0.5u/0.5u units, the same unit as M5. The diode loads are a 6-finger pmos,
D ABBA D, with the dummies shorted on a. The cross-coupled loads are one 41-finger pmos holding
19 units of M3X and 19 of M4X. An even split of 19 units a side has no common centroid on a row of
38 fingers, so a dummy with both strips on store sits in the middle. Outward from it, pairs of
units around one drain strip alternate between the sides, the left half is the right half with a
and b exchanged, and a lone unit at each end shares its drain with an end dummy. The offsets of
each side from the middle then sum to zero (9 units of M3X on the left, 10 on the right, and the
reverse for M4X). The end dummies are shorted on a and on b. The 9.5 ratio is 19 units against 2.

Every unit and dummy is its own instance in the cell, so each draws its own mismatch. The totals
are those of the landed cell (8u/2u, 1u/0.5u, 9.5u/0.5u).

## Wiring

Every strip and gate is lifted to Metal3 in place (`strip_tap` and `gate_tap` in
`layout/kit.py`). A Metal3 line takes each strip down to a Metal2 track of its net below its row
and each gate up to a track above it. The tracks of one net in different channels meet on a
Metal4 spine to the left of the rows. Capacitor top plates reach their spines on TopMetal1 and
bottom plates on Metal5. The order of tracks and spines is chosen, not generated. a and b have
store or nb between them, and c and pg lie beside gnd and away from the nodes that rise with
store during a cold start.

## Ports

| Port | Layer | Where |
|---|---|---|
| store, nb, inp, pg, pg_n, gnd | Metal4 pin (50/2) | top end of the net's spine, left edge |
| inn | Metal2 pin (10/2) | left end of its track above the pair |

## Checks

`signoff run signoff/pgood.toml -j 1` ended SIGNOFF PASS. DRC found no error and LVS matched
uniquely. Area is 2481.5 um2 and extracted wiring is 246.5 fF. `layout/rules.py` is clean, with
the worst LU.b distance at 14.78 um.

`tests/faults/pgood_load_unit.patch` gives the lone cross-coupled unit at the right end of the
loads row the end dummy's gate net, so it is drawn as a third diode unit on b and M4X keeps 18
units. `signoff run signoff/pgood.toml -j 2` planted it in a copy with the layout redrawn and
reported it caught by LVS (XM4_1 1.5 um wide in the layout against 1 um, XM4X_1 9 um against
9.5 um), and the run ended SIGNOFF PASS.

The row is the power-good rise on a 150 us ramp of store through 1 kohm (`benches/pgood_ramp.sp`,
measured by `measure/pgood.py`), with divider and bias as schematics and vref from a source.

| pgood_ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| rise_v, extracted (row, 1.0 to 1.2 V) | 1.1051 | 1.1094 | 1.0697 |
| hyst_v, extracted | 0.2339 | 0.2259 | 0.1940 |
| rise_v, drawn cell's schematic (`--schematic`) | 1.0979 | 1.1005 | 1.0641 |
| rise_v, landed cell with its wire loads | 1.0902 | 1.0962 | 1.0599 |

Cutting the loads into units moved the rise up by 4 to 8 mV on the schematic, and the drawn
wiring by another 6 to 9 mV.

## Harvester benches with the comparator extracted

These runs use a scratch copy of `signoff/harvester.toml` that adds pgood as a `[[cell]]` with
its layout, beside the extracted rectifier and shunt. Each is `signoff sim` at tt with
`--samples 0`, so the mismatch rows report their nominal run only.

| Row | Limit | Figure | Landed (README, other blocks schematic) |
|---|---|---|---|
| pg_rise | 1.0 to 1.2 V | 1.1117 | 1.087 to 1.114 (30 samples) |
| pg_hysteresis | at least 0.1 V | 0.2250 | 0.1865 (worst of 30) |
| iq | at most 1.5 uA | 0.987 (pgood 340 nA) | 0.994 |
| limiter_pm | at least 45 deg | 62.99 | 63.14 |
| harvest | at most 100 us | 10.81 | 10.42 |
| harvest_release_tt | 1.0 to 1.2 V | 1.1396 | 1.11 |
| harvest_0dbm | at most 100 us | 1.729 | 1.615 |
| cold0_sag | at most 30 mV | 0 | 0 |
| cold0_end | at least 1.2 V | 1.2305 | 1.23 |
| cold0_rise_shunt | at most 5 uA | 0.282 | 0.2815 |

The same pgood bench on the landed cell (scratch configuration, schematic comparator, tt, no
samples) gives a rise of 1.0994 V and 0.2005 V of hysteresis. pce953, band880, band960, load200k
and clamp were not run, nor any bench at ss_cold or ff_hot apart from iq, which gives 0.875 uA
at ss_cold and 1.288 uA at ff_hot (iq_corners, at most 1.5 uA).

## What failed on the way

**Metal1 area.** The first script failed M1.d (0.09 um2) on the two strips of M9, whose 0.15 um
device leaves only a short strip. The Metal1 patch under each Via1 is now 0.45 um tall.

**Long tracks.** The first cut had the spines on the right, past the end of the 47 um load row,
so every track of the short rows ran the width of the block. That gave 370 fF of wiring, 40 fF
of it between a and b and 20 fF between pg and pg_n. With the spines on the left the same
drawing had 222 fF and 10.6 fF between a and b.

**pg followed store at the start of the 0 dBm cold start.** With that layout, coldstart0 at tt
stopped at a rise at 0.20 V of store, where pg stood at 0.119 V, and gave no t_pg_us. A short
copy of the deck (the first 1.5 us, not committed) showed two causes. pg had 24 fF of wiring to
a, n, pg_n and b, which all rise with store, against 4 fF to gnd. And c, which the landed cell
held with a 20 fF estimated load, now had 4 fF to gnd and 7 fF each to q2 and pg, rose to
0.06 to 0.08 V and turned on M8, so n lagged store and M9 lifted pg. We reordered the tracks and
spines so that c and pg lie beside gnd, away from k, which the slope kick lifts to about 0.3 V,
and added Cc, a 3.7 um cap_cmim (about 20 fF) from c to gnd, shown in the cell with its reason.
At 0.2 V of store pg now stands at 0.023 V at tt and 0.038 V at ss_cold, against 0.005 V for
the landed cell (same short deck). A larger Cf (9 um instead of 8 um) was also tried and moved n
by only 4 mV, so Cf keeps its size.

**The estimated wire loads.** The landed cell needed 20 fF on c and 5 fF on q1 and q2 to keep
ngspice clear of 'timestep too small' at the latch flip of the iq bench. The iq bench now limits
its steps to 0.05 us, and with the loads gone it ran at tt before drawing (schematic), and with
the drawn comparator at tt at -20, 0, 27, 50 and 85 C, at ss_cold and at ff_hot, without that
error. Cc stands in for the load on c. q1 and q2 carry 5.9 and 17.7 fF of extracted wiring.
