# Cold starts to power-good

Two benches start the whole harvester from an empty store into 1 Mohm and stop at the first
power-good rise, or at 110 us. They share `benches/coldstart_body.spice` and differ only in the
antenna's open-circuit peak: coldstart drives -10 dBm available (vpk = 0.2 V) and coldstart0
0 dBm (vpk = 0.6325 V). `measure/coldstart.py` prints the store at the rise (v_pg_v) and its time
(t_pg_us), and the time only if store is at least 1.0 V there, so a pulse of pg during the rise
gets no time.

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

## After the rise

Both benches stop at the rise. Once pg_n has fallen, the limiter's start-up hold lets go about
1 us later, while store may still be rising. What the limiter does then is covered by the clamp
bench, not here.

## Run time

The first cut's ff_hot cold start ran to its 110 us end in about 18 minutes because store
levelled off below power-good. Every run above stops at its rise, in at most 4 minutes and
7 seconds. The figures need the resized rectifier and its match: with the starting point's
95 nH match the -10 dBm store rises far more slowly, and a run that never reaches power-good
lasts its full 110 us.
