# Cold starts to power-good

Two benches start the whole harvester from an empty store into 1 Mohm. coldstart drives
-10 dBm available (vpk = 0.2 V) and stops at the first power-good rise, or at 110 us. coldstart0
drives 0 dBm (vpk = 0.6325 V) and runs on until 10 us after that rise, so that the limiter's
first microseconds at the clamp are in the run. Both include `benches/coldstart_body.spice`, as
do the datasheet's decks `startup0.sp` and `startup0_long.sp`. The 0 dBm decks also include
`benches/replica_shunt.spice`, which reads the shunt current from a second shunt cell outside
the harvester, driven with the store and gate voltages of the one inside, as the clamp bench
does.

`measure/coldstart.py` prints the store at the rise (v_pg_v) and its time (t_pg_us), and the
time only if store is at least 1.0 V there, so a pulse of pg during the rise gets no time.

## Results

From the schematic, one run a corner with `signoff sim signoff/harvester.toml BENCH --corner
CORNER --samples 0 -j 1`, on a copy of the tree at commit 5989617 that holds the rectifier,
wells and match of commit 8687e1a and the divider, OTA and shunt of commit 058c3f6. Run time is
the wall time of that command, one ngspice thread.

| Bench | Corner | t_pg_us | v_pg_v | Store slope near 1.1 V | Run time |
|---|---|---|---|---|---|
| coldstart | tt | 10.35 | 1.117 | 0.09 V/us | 3 min 39 s |
| coldstart | ss_cold | 12.50 | 1.120 | 0.07 V/us | 4 min 7 s |
| coldstart | ff_hot | 8.32 | 1.093 | | 2 min 27 s |
| coldstart0 | tt | 2.34 | 1.143 | 0.42 V/us | 44 s |
| coldstart0 | ss_cold | 2.74 | 1.168 | 0.37 V/us | 57 s |
| coldstart0 | ff_hot | 2.02 | 1.090 | | 40 s |

The goals are a rise within 100 us at every corner, with store within 1.04 to 1.16 V at
-10 dBm and within 1.04 to 1.2 V at 0 dBm. Every run meets them. At ff_hot the latch flips
before store reaches 1.1 V, so no slope is given there.

We read the waveform of each run (store and pg in `coldstart.txt`). pg stays low until store
has passed 1.0 V in all six: while store is between 0.2 and 1.0 V, pg is at most 11.4% of store
at -10 dBm and 16.2% at 0 dBm (both at ss_cold), far from the half of store that counts as a
rise.

## Release against the static threshold

The pgood bench puts the static rise at 1.08 to 1.11 V over corners and mismatch
(doc/notes/pg-threshold.md). A cold start releases a little later because the divider lags the
store and the latch needs time to flip. The slope kick in the pgood cell pulls the flip forward
in proportion to the slope, so at 0 dBm the release comes less than 0.1 V above the static
rise. Without the kick, on the starting point's rectifier at 0.3 V/us, it came at 1.253 V
(doc/notes/pgood.md). At ss_cold, where the 0 dBm release is highest, the margin to 1.2 V is
32 mV.

## After the rise at 0 dBm

coldstart0 stops ngspice at the rise (the `Brise` monitor in the body uses the same rule as the
measurement), then resumes it for 10 us and 1 ns. Its table keeps every time step, since the shunt
current is averaged over 10 ns and a table on a coarser grid would alias the carrier.
`python3 -m measure.coldstart --after-pg` then prints three more figures:

| Figure | Meaning | Row |
|---|---|---|
| sag_mv | store at the first pg rise minus its lowest value over the next 10 us | cold0_sag |
| v_end_v | store 10 us after the rise, interpolated | cold0_end |
| rise_shunt_ua | largest mean of the replica's current over any 10 ns in which store stays below 1.0 V | cold0_rise_shunt |

A run that does not reach 10 us past the rise prints nothing, so every coldstart0 row fails,
harvest_0dbm included. The shunt windows are taken anywhere in the run, so a store that falls
back below 1.0 V after the rise is judged as well.

The runs below hold the landed limiter, with the rectifier and shunt extracted and every other
block on its schematic, at commit 719c098, one ngspice thread each
(`signoff sim signoff/harvester.toml coldstart0 --corner CORNER --samples 0`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_pg_us | 2.165 | 2.564 | 1.878 |
| v_pg_v | 1.142 | 1.168 | 1.088 |
| sag_mv | 135.5 | 184.5 | 32.5 |
| v_end_v | 1.053 | 1.026 | 1.135 |
| rise_shunt_ua | 442.9 | 895.8 | 143.3 |

All three new rows are missed at every corner with this limiter, as expected from the rebuild's
reasons (doc/notes/datasheet-startup.md). The 10 ns peak of the shunt current comes at 1.06,
1.47 and 0.67 us with store at 0.686, 0.828 and 0.498 V (tt, ss_cold, ff_hot). Apart from that
spike the largest 10 ns mean below 1.0 V is 68, 159 and 59 uA. The store peaks at 1.209, 1.225
and 1.185 V 0.65 to 0.74 us after the rise, falls to 1.007, 0.984 and 1.056 V by 4.1 to 5.0 us,
and ends with 134, 131 and 137 uA in the shunt. These agree with the datasheet's 40 ps runs of
the same start to within a few millivolts. t_pg_us now comes from every time step rather than
from a 10 ns table, so it reads 2.165 us at tt where the earlier deck gave 2.17.

The -10 dBm bench keeps the netlist that its figures came from. With the replica in the body and
the elements in a new order, its rise at tt moved from 10.86 to 10.84 us (1.1155 V), since the
time steps follow the netlist. The replica therefore stands in its own include and the body keeps
the old element order, and coldstart at tt gives 10.86 us and 1.1159 V again.

## Run time

The first cut's ff_hot cold start ran to its 110 us end in about 18 minutes because store
levelled off below power-good. coldstart stops at its rise, in at most 4 minutes and 7 seconds
in the table above, and took 185 s at tt at commit 719c098. The figures need the resized
rectifier and its match: with the starting point's 95 nH match the -10 dBm store rises far more
slowly, and a run that never reaches power-good lasts its full 110 us.

coldstart0 now runs about 12 us of carrier, against about 2 us when it stopped at the rise. The
wall times of the `signoff sim` commands above were 266 s at tt and 273 s at ss_cold, run side
by side, and 266 s at ff_hot, against 59, 70 and 50 s in CI before. The ngspice part of each
is within 3 s of these. So the bench adds about 10 CPU-minutes to CI over the three corners.
`signoff sim` writes no report.json, so these times are those of the command and of the run
folder's files.
