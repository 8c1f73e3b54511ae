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
| cold start | `signoff sim extra/startup.toml startup0 --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/startup0` | 22 min 14 s on 2 cores, beside six other runs |
| power-good | `signoff sim signoff/harvester.toml pgood --corner tt --samples 30 -j 2 --out build/datasheet/pgood` | about 9 min on 2 cores, beside other runs |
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
| pg rises at (us) | 1.564 | 1.796 | 1.319 |
| store at the rise (V) | 1.084 | 1.104 | 1.048 |
| store peak (V) | 1.245 | 1.247 | 1.231 |
| store at 12 us (V) | 1.231 | 1.236 | 1.230 |
| store slope at 12 us (mV/us) | -0.2 | -1.3 | 0.5 |
| shunt current at 12 us (uA) | 137.3 | 133.5 | 141.9 |

These are the runs of the rebuilt limiter (`cells/ota.spice`, five-transistor OTA with its hold
and turn-on) and of power-good with its 1 um Mi, on the tree of this note's commit. The store
climbs at 0.64 to 0.82 V/us early on (0.2 to 0.6 us) and at 0.58 to 0.75 V/us in the 300 ns
before pg rises. pg rises between 1.05 and 1.10 V, and the store never falls below its level at
the rise afterwards (by at most 0.4 mV, the carrier's ripple). It peaks at 1.231 to 1.247 V
when the shunt catches it, and then settles over some 10 us, the time of the limiter's Miller
network (Rz times Cc, 2 us) and the store: from 1.235 to 1.231 V between 4 and 12 us at tt,
from 1.247 down to 1.236 V at ss_cold, and at ff_hot from a low of 1.209 V at 3 us up to
1.230 V. While the store is
below 1.0 V the shunt takes at most 0.27, 0.13 and 0.64 uA at tt, ss_cold and ff_hot (10 ns
means). When it catches the store it rings for about 1 us at tt and ss_cold, to 10 ns means of
160 and 240 uA, and settles at 134 to 142 uA. The slopes, the lowest levels and the shunt means
are read from the runs' `startup0.txt` tables.

The earlier limiter (24 transistors) let the store fall back to 0.98 to 1.05 V some 4 us after
pg rose and took about 50 us to return; `benches/startup0_long.sp` (`make datasheet-long`, 50 us
at tt) was made to show that return and was not run again for the rebuilt cell.

## Power-good over mismatch

The pgood bench ramps the store from 0 to 1.25 V and back at 5 mV/us behind 1 kohm, with the RF
port terminated. `measure/startup.py` reads each sample's `pgood.txt` with the levels of
`measure/pgood.py` and fails unless all 30 sample folders are there and read.

| Level | min | mean | max |
|---|---|---|---|
| rise (V) | 1.087 | 1.099 | 1.114 |
| fall (V) | 0.889 | 0.898 | 0.907 |

These are the runs of power-good with its 1 um Mi. The smallest hysteresis of a sample is
0.187 V. The rise spread and that hysteresis agree with
what signoff printed for the rows pg_rise and pg_hysteresis in the same run. On the up ramp pg
stays below 5 mV until the rise in every sample (read from the samples' `pgood.txt`).

## What failed or was left out

Nothing of the earlier limiter's two faults is left in these runs: no fall after pg rises (row
cold0_sag) and no shunt current below 1.0 V of store beyond 0.64 uA (row cold0_rise_shunt).

Not run: the cold start with mismatch, at any level other than 0 dBm, or beyond 12 us, and the
power-good curves at ss_cold and ff_hot.
