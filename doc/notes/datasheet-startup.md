# Start-up and power-good curves for the datasheet

The datasheet shows two curves from transistor runs: a 0 dBm cold start of the whole harvester
at each corner (`doc/coldstart_0dbm.png`) and power-good against the storage voltage over 30
mismatch samples at tt (`doc/pgood_mismatch.png`). Every figure and trace in this note comes
from runs with the rectifier and the shunt extracted from their drawn layouts (capacitance
only) and every other block on its schematic, as each run's `cells.spice` states.

## Runs

`make datasheet-runs` makes both runs and `make datasheet-figures` draws the two PNGs and prints
the figures below. The commands, run from the project's root on this tree:

| Run | Command | Wall time |
|---|---|---|
| cold start | `signoff sim extra/startup.toml startup0 --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/startup0` | 20 min 5 s on 2 cores |
| power-good | `signoff sim signoff/harvester.toml pgood --corner tt --samples 30 -j 2 --out build/datasheet/pgood` | 9 min 2 s on 2 cores |
| figures | `make datasheet-figures` (`tools/coldstart_plot.py`, `tools/pgood_plot.py`, `measure/startup.py`) | a few seconds |

We also ran the clamp bench once for comparison, `signoff sim signoff/harvester.toml clamp
--corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/clamp` (8 min 31 s), and read
its cold run (`clamp_cold.txt`) with the same measurement.

## Cold start at 0 dBm

`benches/startup0.sp` is the clamp bench's cold run on its own: 0 dBm available behind 50 ohm,
1 Mohm on the store, every node from 0 V, 40 ps trapezoidal steps, and the shunt current read
from the same replica shunt. It runs to a fixed 12 us instead of stopping once the store has
held within 1% for 500 ns. `extra/startup.toml` includes the harvester's configuration and
adds this bench, so the runs get the same corners and extracted cores as CI.

`measure/startup.py` takes power-good's rise as `measure/coldstart.py` counts it (pg above half
of store once store has passed 0.2 V, and only with store at 1.0 V or more). The level and the
shunt current at the end are means over the last 500 ns, where store must hold within 1%. The
slope is a straight-line fit over the last 2 us. The plot shows the shunt current as means over
10 ns, which removes the replica's charging current at the carrier rate.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg rises at (us) | 2.137 | 2.535 | 1.858 |
| store at the rise (V) | 1.143 | 1.168 | 1.089 |
| store peak (V) | 1.209 | 1.225 | 1.184 |
| store at 12 us (V) | 1.050 | 1.020 | 1.134 |
| store slope at 12 us (mV/us) | 6.3 | 5.7 | 9.9 |
| shunt current at 12 us (uA) | 138.5 | 134.9 | 141.3 |

The store climbs at 0.64 to 0.71 V/us early on and at 0.36 to 0.44 V/us just before pg rises.
pg rises between 1.09 and 1.17 V, and the store peaks at 1.18 to 1.23 V. About 1 us after pg
rises, when the limiter's start-up hold lets go, the store falls to 1.005 V at tt (0.982 V at
ss_cold, 1.054 V at ff_hot) by 4 to 5 us. pg stays high, since its lowest fall level is 0.88 V.
The shunt then carries 135 to 141 uA, and the store creeps back up at 6 to 10 mV/us at 12 us.

A run of the same cold start to 50 us at tt shows how slowly it returns. It uses 80 ps steps
(`benches/startup0_long.sp`), because at 40 ps it took longer than signoff's 30 minutes and was
stopped. Its store is within 7 mV of the 40 ps run at 4, 8 and 12 us, and pg rises 28 ns later.

| Time (us) | 12 | 20 | 30 | 40 | 50 |
|---|---|---|---|---|---|
| store at tt (V) | 1.050 | 1.097 | 1.145 | 1.180 | 1.203 |

At 50 us the store still rises at 1.9 mV/us with 132.7 uA in the shunt, and it has not reached
the level where the clamp bench's restart holds (1.256 V at tt). It passes 1.1 V again at
20.1 us and 1.2 V at 47.8 us. The run is `signoff sim extra/startup.toml startup0_long
--corner tt --samples 0 -j 1 --out build/datasheet/startup0_long` (`make datasheet-long`,
25 min 44 s on one core), and its figures at 50 us are those that the bench prints. The slopes
before the rise, the lowest levels after it and the levels of the 50 us run in the table (means
over 500 ns) are read from the runs' `startup0.txt` tables.

The clamp bench's cold run gives the same rise time, rise level and peak at every corner, but it
stops at 3.1 us at tt and 3.3 us at ss_cold, before the store falls back, and ends at 1.206 and
1.222 V there (1.056 V at ff_hot, where it stops at 4.1 us). Those end levels are not final
levels, which is why the datasheet deck runs to 12 us.

## Power-good over mismatch

The pgood bench ramps the store from 0 to 1.25 V and back at 5 mV/us behind 1 kohm, with the RF
port terminated. `measure/startup.py` reads each sample's `pgood.txt` with the levels of
`measure/pgood.py` and fails unless all 30 sample folders are there and read.

| Level | min | mean | max |
|---|---|---|---|
| rise (V) | 1.088 | 1.098 | 1.115 |
| fall (V) | 0.882 | 0.896 | 0.907 |

The smallest hysteresis of a sample is 0.188 V. The rise spread and that hysteresis agree with
what signoff printed for the rows pg_rise and pg_hysteresis in the same run. On the up ramp pg
stays below 5 mV until the rise in every sample (read from the samples' `pgood.txt`).

## What failed or was left out

The store falls back after power-good in the 0 dBm cold start at every corner, with both cores
extracted. At 12 us it is still 0.11 to 0.23 V below the level of the clamp bench's restart, and
at tt it is 53 mV below it after 50 us. This is the limiter's release collapse described in
doc/notes/limiter.md, not mended. The 12 us runs show that it happens at tt and ss_cold as well,
where the clamp bench's cold run ends before it.

The shunt also turns on during the rise, well below the clamp: at 0.71 V of store at tt, 0.87 V
at ss_cold and 0.49 V at ff_hot. For some 50 ns it takes up to 457 uA at tt and 916 uA at
ss_cold, which knocks the store back by 43 and 89 mV (at ff_hot it peaks at 148 uA and the
store does not drop), and then it takes about 45 uA until pg rises. The limiter note lists the
weak hold between 0.65 and 1.1 V of store as open. These figures are read from the runs'
`startup0.txt` tables, with the shunt current in 10 ns means as in the plot.

Not run: the cold start with mismatch, at any level other than 0 dBm, beyond 12 us at ss_cold
and ff_hot, or beyond 50 us at tt, and the power-good curves at ss_cold and ff_hot.
