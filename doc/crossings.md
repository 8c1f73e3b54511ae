# Crossings of the specification's ranges

CI judges every row at three corners: tt at 27 C, ss at -20 C with worst-case passives, and ff
at 85 C with best-case passives. The specification's ranges also allow corners that CI does not
run, so each block's shortest bench was run once outside CI at four crossings:

| Corner | Devices | Temperature | Resistors, capacitors | Store where the bench sets it |
|---|---|---|---|---|
| ss_cold | ss | -20 C | wcs | 1.2 V |
| ff_hot_low | ff | 85 C | bcs | 1.0 V |
| ss_bcs | ss | -20 C | bcs | 1.2 V |
| ff_wcs | ff | 85 C | wcs | 1.2 V |

The corners are defined in `extra/harvester.toml`. Every run is on the schematic, one bench at
one corner, with `signoff sim extra/harvester.toml BENCH --corner CORNER --samples 0`, and all of
them were started by `make -j4 crossings` on the tree of commit 78210e0 (the integrated
switched-well design before the well-dip work). The RF removal bench was also run at ff_hot_low,
ss_bcs and ff_wcs on copies of the same tree, with the same figures.

## Results

| Block | Bench and figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Row or goal |
|---|---|---|---|---|---|---|
| match, rectifier | pce953 pce_pct (%) | 12.37 | 19.70 | 12.57 | 19.19 | at least 10 |
| | pce953 well_min_v (V) | -0.053 | -0.049 | -0.080 | -0.033 | at least -0.1 |
| | pce953 vrev_max_v (V) | 0.724 | 0.638 | 0.723 | 0.634 | |
| rectifier | leakage ileak_na at the corner's temperature (nA) | 0.025 | 21.51 | 0.024 | 21.66 | at most 50 |
| limiter | loop pm_deg (deg) | 74.6 | 52.2 | 65.5 | 62.7 | at least 45 |
| housekeeping | iq iq_ua at the corner's store (uA) | 1.076 | 1.113 | 1.205 | 1.357 | at most 1.5 at tt |
| | iq shunt current at 1.2 V (nA) | 0.006 | 40.0 | 0.006 | 39.8 | |
| | iq shunt current at 1.0 V (nA) | 0.003 | 22.3 | 0.003 | 22.3 | |
| power-good | pgood rise_v, no mismatch (V) | 1.093 | 1.090 | 1.092 | 1.090 | 1.0 to 1.2 |
| | pgood hyst_v (V) | 0.185 | 0.184 | 0.184 | 0.184 | at least 0.1 |
| whole circuit | rfremove pg_fall_v (V) | 0.905 | 0.903 | 0.904 | 0.904 | near 0.9 |
| | rfremove gate_release_v (V) | 0.189 | 0.271 | 0.288 | 0.107 | |
| | rfremove gate_fall_v (V) | -0.029 | -0.018 | -0.017 | -0.023 | |
| | rfremove store_on_v (V) | 1.284 | 1.246 | 1.262 | 1.253 | |

No block stopped working and no row was missed at any crossing, so no case was added to CI and
nothing from here stands in `signoff/pending`.

## RF removal

`benches/rfremove.sp` starts the whole harvester with the store charged to 1.25 V, the pumped
nodes at their share of it and power-good released, drives 0 dBm available for 3 us, then stops
the carrier and runs until pg falls. It prints the store's mean over the last 0.5 us with the
carrier on (store_on_v) and the shunt gate there (gate_on_v, 0.39 to 0.59 V, so the limiter is
carrying the excess), the shunt gate when the falling store passes 1.15 V (gate_release_v) and
when pg falls (gate_fall_v), and the store at the fall of pg (pg_fall_v).

In every run the limiter lets go as the store falls: at 1.15 V the gate is at most 0.29 V, where
the 12 um shunt passes a few nA at ss and about the off current of 22 nA at ff and 85 C, and at
the fall of pg the gate sits at gnd. pg falls at 0.903 to 0.905 V, against 0.91 V in the pgood
bench at tt.

At ss_cold the store averages 1.284 V over the last 0.5 us with the carrier on, 27 mV above the
clamp bench's level at that corner, and peaks at 1.296 V in those 3 us (store_max_v, from a
second run of the same bench at ss_cold after the figure was added). The run starts at 1.25 V
with every node of the limiter at gnd (uic), so the Miller capacitor starts with the whole store
across it and the loop has not settled by 3 us. The clamp rows are judged on the clamp bench,
whose restart begins at 0.95 of the settled level from an operating point with the shunt gate at
gnd, and whose peak at ss_cold is 1.257 V. A start this close to the clamp with the limiter's
inner nodes empty leaves only 4 mV to the 1.3 V row, so it is recorded here.

## Housekeeping at the crossings

At ff and 85 C the shunt's own off current is 22 nA at 1.0 V and 40 nA at 1.2 V, the same with
best-case and worst-case passives. The housekeeping current from a 1.2 V store is 1.36 uA at
ff_wcs, and from a 1.0 V store 1.11 uA at ff_hot_low. The iq row is judged at tt alone.
