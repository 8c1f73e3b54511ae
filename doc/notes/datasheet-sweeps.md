# Datasheet sweeps

The datasheet's RF curves come from transistor runs of the whole harvester (`cells/harvester.spice`
with vref and ibias fed as in `benches/load200k.sp`), with the rectifier and the shunt extracted
from their drawn layouts (capacitance only) and every other block as its schematic. They are
too long for CI, so they are make targets whose results are recorded here:

```
make datasheet-sweeps    # signoff sim extra/datasheet.toml BENCH --corner CORNERS -j 1, a run a bench
make datasheet-plots     # python3 tools/datasheet_plots.py, the three PNGs in doc/
```

| Bench | Corners | Sweep | Results in `build/signoff/datasheet.sim.BENCH/spec/BENCH/CORNER/` |
|---|---|---|---|
| pce_power | tt, ss_cold, ff_hot | 953 MHz, -20 to 0 dBm available in 2.5 dB steps, 20 kohm | power.csv |
| pce_frequency | tt | 860 to 980 MHz (eight points), -10 dBm available, 20 kohm | frequency.csv |
| store_power | tt | 953 MHz, -20 to 0 dBm available, 100 kohm, 200 kohm and 1 Mohm | store.csv |

Each bench also leaves `held.csv` (every held run) and `check.csv` (its transient cross-check).
The 20 kohm curve of the store plot is taken from pce_power at tt.

## Method

A run of the whole harvester settles in 2 to 20 us behind the 200 pF store, so we do not run
each load to its end. Instead, each run holds `store` with a voltage source at one level, drives
`rf` from `rfsource` at one available power (vpk²/400), and starts the pumped nodes at their
share of the held level, as `benches/rout.sp` does. After 1.2 us (1.6 us at -17.5 dBm and 2.5 us
at -20 dBm, where the pump settles slowest) the current into the source, averaged over the last
200 carrier cycles, is what the harvester would give a load at that level, after the divider,
OTA, power-good, bias, reference and the shunt have taken theirs. The same window gives the
power delivered into the port and the carrier fundamentals of the port voltage and current. A
run counts as settled when the 200 cycles before give the same current within 1% or 20 nA; one
that does not is rerun once at twice the length.

For a load R the operating point is where the held current equals store/R. The search
(`measure/datasheet.py`) brackets it between two held levels, steps from the slope of the last
two runs, and stops once the bracket is narrower than 2% of the level (at least 10 mV, at most
15 mV). The level, the delivered power and the port impedance are then interpolated on a
straight line between the two runs (`measure/loadline.py`). PCE is store²/R over the available
or the delivered power, and the large-signal s11 is that interpolated impedance against 50 ohm.
The held runs of one power serve every load at once, which is what makes the store sweep
affordable. A point is marked "unsettled" when either of its two runs has not settled after the
rerun, and "wide bracket" or "not bracketed" when the search ran out of its ten rounds. Neither
is drawn. The search goes down to 1 mV of store, and two levels count as one within 1 mV, or
within 5% below 20 mV, so that it can still close on a store of a few millivolts.

Now and then ngspice finds no operating point for a held run, mostly at a few millivolts of
store or on the clamp, where the limiter's and power-good's nodes have no well-defined state.
Such a run is made again, twice as long, with `uic`, which starts the store at its level, the
pumped nodes at their shares and every other node at 0 V. The store must be in that initial
condition too. Stepped up from 0 V at the first time point, it lifts the shunt's gate through
the limiter's Miller capacitor, and the shunt then draws milliamps for far longer than
the run. Both runs are listed in `failed.txt`, and `held.csv` says in its `start` column how
each run that was kept began (`op` or `uic`). If the `uic` run fails as well, the level is
dropped, the search of every other load goes on, and a load whose search asks for that level
again stands in the table as "no operating point", with the failed run in its `failed_run`
column. No point is left out of a table.

A `uic` run starts further from its end state than one from the operating point, and at the
weakest inputs its current is still creeping when the two windows agree within the 20 nA of
the settling test. At ss_cold, -20 dBm and 10 mV, a 5 us `uic` run gave 0.143 uA, against
0.157 uA interpolated between the runs at 7.9 and 15.8 mV that started from their operating
points. A `uic` point is therefore good to about 10% of its current at -20 dBm.

Near the clamp the held current falls by milliamps within tens of millivolts, because the
shunt's gate follows the held store with no loop around it. The straight line between two runs
there is poor, but both lie within 15 mV of each other, so the level is still good to about
that.

## Results

### PCE against power

From `signoff sim extra/datasheet.toml pce_power --corner C -j 1`, one run a corner (extracted
rectifier and shunt, other blocks schematic), 953 MHz into 20 kohm. These runs and those below
were made on the tree of commit 15d1adb, with the rebuilt limiter, each in its own `--out`
folder, and copied into `build/signoff/datasheet.sim.BENCH/` for the plots. Each printed every
point settled; the exit status of each is in the last table of this note.

| Available (dBm) | Delivered (dBm) | Store (V) | PCE, available (%) | PCE, delivered (%) | s11 (dB) |
|---|---|---|---|---|---|
| tt | | | | | |
| -20 | -23.28 | 0.017 | 0.14 | 0.30 | -2.8 |
| -17.5 | -19.20 | 0.068 | 1.30 | 1.92 | -5.0 |
| -15 | -15.76 | 0.163 | 4.20 | 4.99 | -8.2 |
| -12.5 | -12.85 | 0.304 | 8.24 | 8.93 | -11.7 |
| -10 | -10.23 | 0.509 | 12.97 | 13.68 | -13.7 |
| -7.5 | -7.78 | 0.796 | 17.83 | 19.01 | -12.8 |
| -5 | -5.41 | 1.189 | 22.36 | 24.59 | -10.9 |
| -2.5 | -3.34 | 1.222 | 13.28 | 16.13 | -7.7 |
| 0 | -1.42 | 1.224 | 7.49 | 10.39 | -5.7 |
| ss_cold | | | | | |
| -20 | -24.23 | 0.003 | 0.00 | 0.01 | -2.1 |
| -17.5 | -20.30 | 0.031 | 0.27 | 0.52 | -3.3 |
| -15 | -16.30 | 0.112 | 1.98 | 2.68 | -6.0 |
| -12.5 | -13.03 | 0.252 | 5.66 | 6.40 | -9.7 |
| -10 | -10.24 | 0.454 | 10.30 | 10.89 | -13.5 |
| -7.5 | -7.71 | 0.741 | 15.44 | 16.20 | -14.2 |
| -5 | -5.32 | 1.133 | 20.30 | 21.84 | -12.1 |
| -2.5 | -3.19 | 1.223 | 13.29 | 15.60 | -8.6 |
| 0 | -1.26 | 1.222 | 7.47 | 9.98 | -6.1 |
| ff_hot | | | | | |
| -20 | -21.42 | 0.061 | 1.87 | 2.59 | -5.6 |
| -17.5 | -18.23 | 0.126 | 4.43 | 5.25 | -8.3 |
| -15 | -15.40 | 0.224 | 7.92 | 8.68 | -11.0 |
| -12.5 | -12.79 | 0.368 | 12.06 | 12.90 | -12.5 |
| -10 | -10.32 | 0.575 | 16.52 | 17.76 | -12.2 |
| -7.5 | -7.92 | 0.862 | 20.90 | 23.01 | -10.8 |
| -5 | -5.58 | 1.221 | 23.56 | 26.95 | -9.3 |
| -2.5 | -3.57 | 1.224 | 13.32 | 17.03 | -6.8 |
| 0 | -1.65 | 1.228 | 7.54 | 11.04 | -5.1 |

At -10 dBm available the whole harvester converts 10.89, 13.68 and 17.76% of the delivered power
at ss_cold, tt and ff_hot. PCE peaks at -5 dBm, where the store reaches the limiter, which takes
the surplus from -2.5 dBm on. The points on the clamp lie between held runs 10 to 15 mV apart
(1.2182 and 1.2292 V at -2.5 dBm at every corner), across which the held current falls by
milliamps; the straight line puts the store near the lower run, so their PCE may be up to 2.4%
(relative) higher than listed.

At ss_cold and -20 dBm the harvester gives the store 3 mV into 20 kohm. Three held runs there,
at 7.9, 4.0 and 2.7 mV, found no operating point ("Dynamic gmin stepping failed") and were made
again with `uic`, as the method above says; they stand in `failed.txt` and in `held.csv` with
`start` = `uic`. Every other held run of the three corners started from its operating point.

### PCE and s11 against frequency

From `signoff sim extra/datasheet.toml pce_frequency --corner tt` (extracted rectifier and shunt,
other blocks schematic), -10 dBm available into 20 kohm:

| Frequency (MHz) | Delivered (dBm) | Store (V) | PCE, available (%) | PCE, delivered (%) | s11 (dB) |
|---|---|---|---|---|---|
| 860 | -10.87 | 0.461 | 10.62 | 12.98 | -7.6 |
| 880 | -10.44 | 0.498 | 12.40 | 13.72 | -10.5 |
| 900 | -10.17 | 0.521 | 13.59 | 14.14 | -15.2 |
| 915 | -10.08 | 0.529 | 13.98 | 14.23 | -20.5 |
| 930 | -10.07 | 0.527 | 13.91 | 14.15 | -21.3 |
| 953 | -10.23 | 0.509 | 12.97 | 13.68 | -13.7 |
| 960 | -10.32 | 0.500 | 12.49 | 13.44 | -12.1 |
| 980 | -10.66 | 0.466 | 10.86 | 12.64 | -8.8 |

The match is centred near 920 MHz, between the two band rows. At 880 and 960 MHz the whole
harvester gives 12.40% and 12.49% of the available power, against the band880 and band960 rows
of the README's CI run, which hold only the match, rectifier, wells and storage. Here the
divider, OTA, power-good, bias and reference draw from the store as well, which those rows leave
out. We have not separated the two effects. The run exited with 0.

### Store against power

From `signoff sim extra/datasheet.toml store_power --corner tt` (extracted rectifier and shunt,
other blocks schematic), store in volts at 953 MHz:

| Available (dBm) | 100 kohm | 200 kohm | 1 Mohm |
|---|---|---|---|
| -20 | 0.069 | 0.113 | 0.225 |
| -17.5 | 0.235 | 0.331 | 0.534 |
| -15 | 0.513 | 0.713 | 1.069 |
| -12.5 | 0.936 | 1.223 | 1.223 |
| -10 | 1.216 | 1.217 | 1.217 |
| -7.5 | 1.218 | 1.219 | 1.219 |
| -5 | 1.220 | 1.220 | 1.220 |
| -2.5 | 1.224 | 1.224 | 1.224 |
| 0 | 1.228 | 1.228 | 1.228 |

The 20 kohm column is the store of the PCE table above at tt. Once the limiter takes over, every
point lies between held runs 7 to 15 mV apart (from 1.2157 and 1.2304 V at -10 dBm to 1.2266 and
1.2330 V at 0 dBm), across which the shunt goes from off to milliamps, so the clamp lies between
1.216 and 1.233 V at tt, rising with the carrier's power, under the 1.3 V of the specification's
clamp row at 0 dBm into 1 Mohm. The held store has no loop around the limiter, so this is the
static clamp, not the turn-on peak that the clamp bench judges. The run exited with 0.

## Cross-checks against plain transients

| Point | Run | Swept store (V) | Transient store (V) | Swept PCE, delivered (%) | Transient PCE, delivered (%) | Delivered power difference (dB) |
|---|---|---|---|---|---|---|
| -10 dBm available, 953 MHz, 20 kohm | pce_power, tt | 0.50928 | 0.50847 | 13.68 | 13.635 | +0.0002 |
| -10 dBm available, 953 MHz, 20 kohm | pce_power, ss_cold | 0.45393 | 0.45335 | 10.89 | 10.865 | +0.0002 |
| -10 dBm available, 953 MHz, 20 kohm | pce_power, ff_hot | 0.57472 | 0.57369 | 17.76 | 17.70 | +0.0002 |
| -10 dBm available, 880 MHz, 20 kohm | pce_frequency, tt | 0.49800 | 0.49715 | 13.72 | 13.67 | +0.0002 |
| -15 dBm available, 953 MHz, 100 kohm | store_power, tt | 0.51327 | 0.51322 | 11.30 | 11.30 | -0.0005 |

Each check runs the whole harvester for 4 us into the resistor, with the store, the limiter's
gate and the pumped nodes pinned at the swept level for the first nanosecond as load200k starts,
and measures it over the window where the store moves less than 0.2% per microsecond. The store
then moved 0.036 to 0.060% per microsecond (0.006% in the store_power check), and the swept and
plain figures agree within 1.1 mV of store and 0.06 points of PCE. None of the checks lies on
the clamp, where the limiter needs microseconds to settle in a plain run.

## What failed while building the sweeps

The first search stepped toward the operating point by regula falsi between the two bracketing
runs. Once a run lay above the clamp, where the shunt draws milliamps, the straight line landed
next to the lower run every time, so the bracket closed from one side only, a run at a time. The
search now extrapolates from the two runs below the operating point, where the curve is nearly
straight, aims a little past its estimate, and halves the bracket when neither estimate falls
well inside it. It was stopped and restarted before any result was kept.

Two runs of pce_power at tt stopped with no table. ngspice printed "Warning: singular matrix:
check node xchip.xdiv.nbot2" at -12.5 dBm and 0.31 V, and "Warning: Dynamic gmin stepping
failed" at -5 dBm and 1.12 V, both while finding the operating point, and then converged by
gmin stepping and ran the transient to its end. `measure/ngspice.py` read each line as a failed
simulation. It now passes these two warnings only when a later line of the same log says that a
gmin or source stepping completed, and fails them otherwise (`tests/test_ngspice.py`).

The first pce_power run at tt was made with `signoff sim extra/datasheet.toml pce_power --corner
tt`, and the ss_cold run was then started the same way. signoff empties the bench's folder before
a run, so that removed the tt results (`power.csv` and `held.csv`). The tt table above was
copied from that `power.csv` before, and its cross-check from the run's printed figures.
`make datasheet-sweeps` now runs all corners of a bench in one `signoff sim ... --corner
tt,ss_cold,ff_hot -j 1`. With tt gone,
`make datasheet-plots` drew `doc/store_power.png` without the 20 kohm curve and no
`doc/pce_power.png`, and exits with 1 naming the missing tables. Both are drawn now, from the
runs of this note.

The pce_power run at ss_cold then stopped at -20 dBm: a held run at 10 mV found no operating
point, and the bench exited with 1 and wrote no `power.csv`. A held run that ngspice cannot
solve no longer stops the bench: it is made again with `uic`, its curve ends there if that fails
too, its open points are written as "not bracketed" (or "no held run"), and the run is listed in
`failed.txt` beside the tables. In the runs above, the three `uic` runs at ss_cold and -20 dBm
all solved.

An earlier pce_frequency run exited with 1: its sweep table was written, but the log of its
cross-check held "Warning: spfactor.c, 230, Pivot for step = 588 not found" during the gmin
stepping of the operating point, which the reader took for a failure. The run of this note
exited with 0.

## Unsettled points

In the runs of this note, five held runs had not settled after their first length and were made
again twice as long: in store_power at tt, -12.5 dBm at 0.941 V, in power-good's hysteresis window
(0.9 to 1.1 V), and in pce_power at ss_cold four runs at -17.5 dBm between 30 and 84 mV, where the
pump settles slowest (run folders ending `_t2.4` and `_t3.2`). Every rerun settled, and every
point in the tables is settled, with no point left "unsettled", "wide bracket" or "not
bracketed". In the store_power run made before the limiter was rebuilt, the same happened at -15 dBm, 1.061 V, and
-12.5 dBm, 0.939 V, both in the hysteresis window; we take it that the comparator left the state
in which the operating point had started it, but have not checked that.

## Runs and run times

Wall-clock times, one ngspice thread a run, with five to nine runs at a time on the 8 cores:

| Run | Held runs | Seconds | Exit |
|---|---|---|---|
| pce_power, tt | 44 | 1397 | 0 |
| pce_power, ss_cold | 55 | 2408 (1616 in the rerun) | not recorded (0 in the rerun) |
| pce_power, ff_hot | 45 | 1787 (1143 in the rerun) | not recorded (0 in the rerun) |
| pce_frequency, tt | 39 | 1086 | 0 |
| store_power, tt | 87 | 2375 | 0 |

"Held runs" counts the run folders, the `uic` reruns and the cross-check included. The exit
status of the first ss_cold and ff_hot runs was not kept, so both were made again on the tree of
commit 54d4cf7 (`--out /tmp/v/pce2_CORNER`, two runs at a time), which exited with 0 and wrote
the same `power.csv` to the last digit.
