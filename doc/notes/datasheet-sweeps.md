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

From `signoff sim extra/datasheet.toml pce_power --corner tt` (extracted rectifier and shunt,
other blocks schematic), 953 MHz into 20 kohm:

| Available (dBm) | Delivered (dBm) | Store (V) | PCE, available (%) | PCE, delivered (%) | s11 (dB) |
|---|---|---|---|---|---|
| -20 | -23.28 | 0.017 | 0.14 | 0.30 | -2.8 |
| -17.5 | -19.20 | 0.068 | 1.30 | 1.92 | -5.0 |
| -15 | -15.76 | 0.163 | 4.20 | 5.00 | -8.2 |
| -12.5 | -12.85 | 0.304 | 8.24 | 8.93 | -11.7 |
| -10 | -10.23 | 0.509 | 12.98 | 13.69 | -13.7 |
| -7.5 | -7.78 | 0.796 | 17.80 | 18.97 | -12.8 |
| -5 | -5.41 | 1.186 | 22.24 | 24.45 | -10.9 |
| -2.5 | -3.35 | 1.218 | 13.20 | 16.04 | -7.7 |
| 0 | -1.43 | 1.216 | 7.40 | 10.27 | -5.6 |

At -10 dBm available the port takes -10.23 dBm, and the whole harvester converts 13.69% of it.
The pce953 row of the README's CI run gives 14.36% at -10 dBm delivered with only the match,
rectifier, wells and storage. PCE peaks near -5 dBm, where the store reaches the limiter. From
-2.5 dBm on the shunt takes the surplus and PCE falls. These two points lie between held runs
at 1.2182 and 1.2292 V (-2.5 dBm) and at 1.2157 and 1.2304 V (0 dBm), across which the held
current falls from +92 uA to -2 mA. The straight line puts the store at the lower run, so their
PCE may be up to 2.4% (relative) higher than listed.

The ss_cold run (`signoff sim extra/datasheet.toml pce_power --corner ss_cold`, 1.6 to 2.5 us
held runs as at tt) failed after 42 held runs and its cross-check. At -20 dBm the search stepped
down to the lowest held level, 10 mV, because the harvester gives only 0.15 uA into a store held
at 16 mV, less than 20 kohm takes. That run found no operating point: dynamic gmin stepping,
true gmin stepping and source stepping all failed, so the bench exited with 1 and wrote no
`power.csv`. Its cross-check had finished: at -10 dBm available the swept store was 0.45382 V
and PCE 10.89% of the delivered power, against 0.45324 V and 10.86% in the plain transient
(0.58 mV and 0.03 points). The ff_hot run has not been made. PCE against power therefore stands
at tt alone, and `doc/pce_power.png` has not been drawn.

### PCE and s11 against frequency

From `signoff sim extra/datasheet.toml pce_frequency --corner tt` (extracted rectifier and shunt,
other blocks schematic), -10 dBm available into 20 kohm:

| Frequency (MHz) | Delivered (dBm) | Store (V) | PCE, available (%) | PCE, delivered (%) | s11 (dB) |
|---|---|---|---|---|---|
| 860 | -10.87 | 0.461 | 10.62 | 12.99 | -7.6 |
| 880 | -10.44 | 0.498 | 12.41 | 13.73 | -10.5 |
| 900 | -10.17 | 0.522 | 13.60 | 14.15 | -15.2 |
| 915 | -10.08 | 0.529 | 13.99 | 14.24 | -20.5 |
| 930 | -10.07 | 0.528 | 13.92 | 14.16 | -21.3 |
| 953 | -10.23 | 0.509 | 12.98 | 13.69 | -13.7 |
| 960 | -10.32 | 0.500 | 12.50 | 13.45 | -12.1 |
| 980 | -10.66 | 0.466 | 10.86 | 12.65 | -8.8 |

The match is centred near 920 MHz, between the two band rows. At 880 and 960 MHz the whole
harvester gives 12.41% and 12.50% of the available power, against 12.69% and 12.83% in the
band880 and band960 rows of the README's CI run, which hold only the match, rectifier, wells and
storage. Here the divider, OTA, power-good, bias and reference draw from the store as well, which
those rows leave out. We have not separated the two effects.

This run exited with 1. Its sweep table was written, but the log of its cross-check held
"Warning: spfactor.c, 230, Pivot for step = 588 not found" during the gmin stepping of the
operating point, which the reader then took for a failure (see below). The transient itself ran
to its end, and its figures in the cross-check table were measured from its `check.txt` with
`measure.loadline.transient`, the function that the bench calls. The bench was not rerun.

### Store against power

From `signoff sim extra/datasheet.toml store_power --corner tt` (extracted rectifier and shunt,
other blocks schematic), store in volts at 953 MHz:

| Available (dBm) | 100 kohm | 200 kohm | 1 Mohm |
|---|---|---|---|
| -20 | 0.069 | 0.113 | 0.226 |
| -17.5 | 0.235 | 0.331 | 0.536 |
| -15 | 0.514 | 0.711 | 1.055 |
| -12.5 | 0.932 | 1.220 | 1.220 |
| -10 | 1.216 | 1.216 | 1.216 |
| -7.5 | 1.216 | 1.216 | 1.216 |
| -5 | 1.216 | 1.216 | 1.216 |
| -2.5 | 1.216 | 1.216 | 1.216 |
| 0 | 1.216 | 1.216 | 1.216 |

The 20 kohm column is the store of the PCE table above. Once the limiter takes over, every point
lies between the held runs at 1.2157 and 1.2304 V (1.2202 and 1.2351 V at -12.5 dBm), across
which the shunt goes from off to about 2.5 mA, and the straight line puts it at the lower run.
The clamp is therefore somewhere in that 15 mV window at tt, under the 1.3 V of the
specification's clamp row at 0 dBm into 1 Mohm. The held store has no loop around the limiter,
so this is the static clamp, not the turn-on peak that the clamp bench judges.

## Cross-checks against plain transients

| Point | Run | Swept store (V) | Transient store (V) | Swept PCE, delivered (%) | Transient PCE, delivered (%) | Delivered power difference (dB) |
|---|---|---|---|---|---|---|
| -10 dBm available, 953 MHz, 20 kohm | pce_power, tt | 0.50945 | 0.50865 | 13.69 | 13.645 | +0.0002 |
| -10 dBm available, 953 MHz, 20 kohm | pce_power, ss_cold (run failed later) | 0.45382 | 0.45324 | 10.89 | 10.86 | +0.0001 |
| -10 dBm available, 880 MHz, 20 kohm | pce_frequency, tt | 0.49815 | 0.49731 | 13.73 | 13.68 | +0.0001 |
| -15 dBm available, 953 MHz, 100 kohm | store_power, tt | 0.51384 | 0.51379 | 11.33 | 11.33 | -0.0008 |

Each check runs the whole harvester for 4 us into the resistor, with the store, the limiter's
gate and the pumped nodes pinned at the swept level for the first nanosecond as load200k starts,
and measures it over the window where the store moves less than 0.2% per microsecond. The store
then moved 0.048, 0.055 and 0.0055% per microsecond, and the swept and plain figures agree within
1 mV of store and 0.05 points of PCE. None of the checks lies on the clamp, where the limiter
needs some 10 us to settle in a plain run.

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
`doc/pce_power.png`, and exits with 1 naming the missing tables.

## Unsettled points

Two held runs of store_power had not settled after 1.2 us: -15 dBm at 1.061 V (0.174 uA against
-0.051 uA over the window before) and -12.5 dBm at 0.939 V (8.95 against 8.74 uA). Both lie in
power-good's hysteresis window (0.9 to 1.1 V). We take it that the comparator left the state in
which the operating point had started it, but have not checked that. Their reruns of 2.4 us settled, and every point in the tables is settled,
with no point left "unsettled", "wide bracket" or "not bracketed".

## Runs and run times

Wall-clock times with three ngspice runs at a time on a shared machine:

| Run | Held runs | Seconds | Exit |
|---|---|---|---|
| pce_power, tt | about 40 | 1158 | 0 |
| pce_frequency, tt | 38 | 822 | 1 (the cross-check's log, see above) |
| store_power, tt | 87 | 2340 | 0 |
| pce_power, ss_cold | 42 | about 1650 | 1 (no operating point at -20 dBm, 10 mV) |

After the ss_cold failure, a held run that ngspice cannot solve no longer stops the bench: its
curve ends there, its open points are written as "not bracketed" (or "no held run"), and the run
is listed in `failed.txt` beside the tables. The pce_power sweep has not been rerun since, so the
ss_cold and ff_hot curves and `doc/pce_power.png` are still missing.
