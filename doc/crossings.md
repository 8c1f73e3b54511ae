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
one corner, with `signoff sim extra/harvester.toml BENCH --corner CORNER --samples 0`, as
`make -j4 crossings` starts them. The runs of this table were made on the tree of commit 1817cae
and the one before it, which hold the same circuits: the rebuilt limiter (five-transistor OTA
with its hold and turn-on, divider of 45 identical units) and power-good with its 1 um Mi. For
rfremove at ff_hot_low the devices, temperature and passives are those of ff_hot, since the
store level of the corner matters only to the iq bench.

## Results

| Block | Bench and figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Row or goal |
|---|---|---|---|---|---|---|
| match, rectifier | pce953 pce_pct (%) | 13.05 | 20.50 | 13.26 | 20.16 | at least 10 |
| | pce953 well_min_v (V) | -0.045 | -0.044 | -0.071 | -0.027 | at least -0.1 |
| | pce953 vrev_max_v (V) | 0.732 | 0.643 | 0.730 | 0.645 | |
| rectifier | leakage ileak_na at the corner's temperature (nA) | 0.027 | 21.51 | 0.026 | 21.66 | at most 50 |
| limiter | loop pm_deg (deg) | 72.4 | 56.2 | 62.2 | 65.4 | at least 45 |
| housekeeping | iq iq_ua at the corner's store (uA) | 0.874 | 0.993 | 1.017 | 1.127 | at most 1.5 |
| | iq shunt current at 1.2 V (nA) | 0.005 | 99.8 | 0.005 | 99.8 | |
| | iq shunt current at 1.0 V (nA) | 0.002 | 22.9 | 0.002 | 22.9 | |
| power-good | pgood rise_v, no mismatch (V) | 1.091 | 1.090 | 1.091 | 1.090 | 1.0 to 1.2 |
| | pgood hyst_v (V) | 0.183 | 0.184 | 0.183 | 0.183 | at least 0.1 |
| whole circuit | rfremove store_max_v (V) | 1.286 | 1.299 | 1.295 | 1.289 | at most 1.3 (clamp_store) |
| | rfremove store_on_v (V) | 1.268 | 1.263 | 1.270 | 1.266 | |
| | rfremove gate_release_v (V) | 0.131 | 0.234 | 0.327 | 0.097 | |
| | rfremove gate_fall_v (V) | -0.007 | -0.012 | -0.009 | -0.007 | |
| | rfremove pg_fall_v (V) | 0.907 | 0.904 | 0.905 | 0.905 | near 0.9 |

No block stopped working and no row was missed at any crossing. The rfremove peak at ff_hot_low
is 0.8 mV under the 1.3 V of clamp_store, on the schematic rectifier, which is stronger than the
extracted one that the row is judged on; it stands in `signoff/pending` (limiter_turn_on), and
no case was added to CI.

`extra/harvester.toml` now lists every drawn block with its layout, so the crossings run on the
extracted blocks. Of the table above only rfremove at ff_hot_low was run again that way, on the
tree of commit caa1d31 (`signoff sim extra/harvester.toml rfremove --corner ff_hot_low
--samples 0`): the store peaks at 1.2937 V, 6.3 mV under clamp_store, with store_on_v 1.261 V,
gate_release_v 0.221 V and pg_fall_v 0.895 V. The other crossings were not run again.

## RF removal

`benches/rfremove.sp` starts the whole harvester with the store at 1.18 V (0.95 of the clamp, as
the clamp bench's restart), the pumped nodes at their share of it and the shunt gate at gnd,
drives 0 dBm available for 3 us, then stops the carrier and runs until pg falls. It prints the
store's peak with the carrier on (store_max_v), its mean over the last 0.5 us of it (store_on_v)
and the shunt gate there (gate_on_v, 0.42 to 0.60 V, so the limiter carries the excess), the
shunt gate when the falling store passes 1.15 V (gate_release_v) and when pg falls
(gate_fall_v), and the store at the fall of pg (pg_fall_v).

In every run the limiter lets go as the store falls: at 1.15 V the gate is at most 0.33 V, and
at the fall of pg it sits at gnd. pg falls at 0.904 to 0.907 V, against 0.91 V in the pgood bench
at tt.

The store peaks 61 to 78 mV above the limiter's onset at the same devices and temperature
(limstatic at ss_cold and ff_hot, no mismatch), 170 ns after the carrier arrives at ff_hot_low:
there the turn-on takes 108 ns from tap_lim passing vref to 90% of the gate's 0 dBm level
(doc/notes/limiter.md). After the peak the store settles over microseconds, the time of the
Miller network (Rz times Cc, 2 us), and at 3 us it still lies 25 to 35 mV above limstatic's
clamp at 1 mA.

Three starts of this bench were tried before this one, each on the same circuits:

- `.ic` with `uic`, store at 1.25 V: the storage capacitor's inner node started at 0 V, the
  store fell to 5 mV at the first step and dragged every node hung on it by capacitors 1.25 V
  below gnd, the limiter's common source among them. The limiter stayed off and the carrier
  charged the store to 1.90 V at ss_cold and 2.41 V at ff_hot_low in 3 us.
- An operating point with store pinned at 1.24 V, above the clamp: the shunt began on hard and
  emptied the store to 0.92 to 1.02 V, with the gate left at 0.44 to 0.62 V while the carrier
  lasted. At ss_cold, at ngspice's reltol of 1e-4, the operating point was not found, and the
  transient one that ngspice fell back on left the limiter dead and the store at 2.7 V. The
  bench now uses the clamp bench's 1e-3.
- The same at 1.24 V with the gate pinned at gnd as well: a state that the limiter never leaves
  the store in above its onset; the hold was on and the store rose to 1.33 to 1.35 V.

## Housekeeping at the crossings

The iq bench puts a zero-volt source in each block's store lead (`benches/iq.sp`). At ff and
85 C the shunt takes 22.9 nA at 1.0 V of store with its gate at gnd, its own off current, and
99.8 nA at 1.2 V, 21 mV below the onset, where the OTA has begun to lift its gate. The
housekeeping current from a 1.2 V store is 1.13 uA at ff_wcs, and from a 1.0 V store 0.99 uA at
ff_hot_low. The iq row is judged at tt and the iq_corners row at ss_cold and ff_hot, both from a
1.2 V store.
