# Limiter notes

The limiter is a five-transistor OTA with a PMOS pair and an NMOS mirror. It compares tap_lim,
0.488 of store, with the 0.6 V reference and drives a 12/0.13 um shunt NMOS. It is Miller
compensated by 10 pF and 200 kohm from the shunt gate to store, and has a fast overvoltage path
beside it: a ratio comparator on the two halves of the inn side that lifts the gate through a
pull-up once the inn side carries 1.125 times the inp side, helped by a 190 fF slope kick from
store. A start-up hold keeps the gate low while power-good is low, and a second hold through a
capacitor from store keeps it low below about 0.5 V of store, where the pair has no headroom.

Every figure below comes from the schematic. The commands are run from the project's root.

## Block bench

`benches/limiter.sp` holds the limiter, divider, power-good, bias and storage, with a current
source and 50 kohm standing in for the rectifier (45 uA for a -10 dBm start, 330 uA for 0 dBm,
which is 1.5 V/us into 200 pF near 1.19 V and about three times what the rectifier of the
starting commit and the RF intermediate deliver there). It prints the static curve from a ramp of
store at 0.57 mV/us with power-good released, the largest shunt current of a -10 dBm start below
1.1 V, and a 0 dBm start from 0 V followed by a restart at 0.95 of its level with the limiter at
rest. Run: `signoff sim extra/harvester.toml limiter --corner CORNER --samples 0`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| onset_v (shunt 100 nA) | 1.234 | 1.238 | 1.227 |
| clamp_100u_v | 1.239 | 1.240 | 1.238 |
| clamp_1m_v | 1.236 | 1.237 | 1.236 |
| ishunt_weak_max_na (-10 dBm, store below 1.1 V) | 69.9 | 1.38 | 7200 |
| vstore_cold_max_v (0 dBm from 0 V) | 1.252 | 1.264 | 1.269 |
| vstore_restart_max_v (1.5 V/us from 0.95 of the level) | 1.278 | 1.280 | 1.284 |
| shunt_end_ua | 303.8 | 308.2 | 303.7 |

The 7.2 uA at ff_hot is a spike near 0.48 V of store, where the capacitor hold lets go while
pg_n still lags store by about 0.3 V, so the start-up hold has not taken over yet and Cc lifts
the gate. With the power-good cell that makes pg_n follow a fast rise of store through a
capacitor, the same run gave 352 nA. The shunt's own off current at ff_hot is about 24 nA.

## Clamp level and turn-on

What failed: a trial of the switched-well rectifier with the first-cut limiter held store at
1.26 to 1.27 V at 0 dBm but peaked at 1.300 to 1.304 V on turn-on at ss_cold. Our clamp bench
with the starting rectifier gave a peak of 1.294 V at tt.

Cause: with tap_lim on a whole unit (12 of 25, 0.48 of store) the OTA's systematic offset put
the static clamp at 1.259 to 1.262 V at every corner, not at 1.25 V. On top of that, the fast path
tripped about 17 mV of store above the clamp, and at the 0.3 V/us that the rectifier gives the
96 fF slope kick added only 29 nA to the sense diode, so node e took 100 ns or more to fall.

Fix, in three steps:
- tap_lim moved into the thirteenth divider unit, split 0.8 above and 0.2 below, so the string
  keeps its 25 units of 160 kohm and tap_pg stays at 0.60. The static clamp fell by 21 mV. There
  is no whole-unit tap between 1.26 V (12 units) and 1.15 V (13 units).
- The comparison ratio of the fast path went from 1.25 to 1.125 (Me from 2.5 to 4.5 units of
  the p5 diode, both made of 0.5 um fingers), so it trips about 4 mV above balance at tap_lim.
- The slope kick grew from 96 to 190 fF, so a 0 dBm rise trips the path near the onset.

The clamp bench (`signoff sim signoff/harvester.toml clamp --corner CORNER --samples 0`, whole
harvester, 0 dBm available into 1 Mohm) with the cells of this branch:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vstore_max_v | 1.2565 | 1.2542 | 1.2636 |
| vdev_max_v | 1.1436 | 1.1972 | 1.0803 |
| shunt_end_ua | 62.2 | 57.5 | 69.1 |
| well_min_v | -0.148 | -0.171 | -0.116 |
| vstore_cold_end_v | 1.2425 | 1.243 | 1.2496 |
| vstore_restart_end_v | 1.2557 | 1.2535 | 1.2628 |
| run time (s) | 155 | 166 | 163 |

In the tt run the restart holds store at 1.256 V with 63.9 uA in the shunt at its end. The
rectifier delivers about 65 uA at that level (rout bench), the load takes 1.3 uA and the
housekeeping about 1 uA, so the shunt carries the whole excess. The lowest well voltage occurs
in the first 0.2 us of the cold start, while the carrier ramps up on empty wells. After that
every well stays above +0.05 V at tt.

The iq bench (`signoff sim signoff/harvester.toml iq --corner tt --samples 0`) gives 1.051 uA
at tt with the final cells. The shunt current at 1.2 V is in `doc/iq_ff_hot.md`.

## The Miller capacitor lifts the gate on a fast rise

With Cc from the gate to store, a rise of store pushes Cc times its slope into the gate node,
and only the hold sinks it while power-good is low. At 0 dBm the rectifier lifts store at 0.3
(starting rectifier) to 0.6 V/us (RF intermediate), so 10 pF carries 3 to 6 uA.

What failed: with the power-good cell that releases pg at 1.1 V within tens of ns, a clamp run
of the RF intermediate at ss_cold had store rising at 0.35 V/us when pg rose. The hold let go at
once, Cc lifted the gate to 0.63 V, the shunt took 300 uA and pulled store down to 0.86 V. There
the pair has no headroom at ss_cold, so nothing pulled the gate down until power-good fell at
0.9 V, and the cycle repeated with pg toggling.

Fix: pg_n now drives the hold through 1 Mohm and 1 pF, so the hold stays on for about 1 us after
power-good rises, and the hold mirror is twice as wide (24 times the inp side). With those cells
(see the table under "With the rectifier and power-good of the other branches") the cold start
reaches the clamp at every corner run.

Still open: between about 0.65 and 1.1 V of store the hold sinks only 1 to 2 uA, so on a 0 dBm
rise the shunt still takes 25 to 45 uA of the rectifier's current for a while (tt, both sets of
cells). The rise slows but does not stop.

## Loop over the rectifier's output resistance

`benches/rout.sp` holds store at 1.2 and 1.3 V with the rectifier, match and wells at -10 dBm and
0 dBm available and prints the current into store at 1.2 V and the output resistance from the two
levels (`signoff sim extra/harvester.toml rout --corner CORNER --samples 0`). With the
rectifier of this branch:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iout_0dbm_ua | 66.9 | 61.8 | 73.2 |
| rout_0dbm_kohm | 46.3 | 41.7 | 52.1 |
| iout_m10dbm_ua | 0.004 | -0.009 | 0.015 |
| rout_m10dbm_kohm | 28600 | 61900 | 6770 |

At -10 dBm the starting rectifier delivered almost nothing near the clamp, so its output
resistance there was that of the reverse-biased diodes, and the loop bench's stand-in first took
41.7 kohm and 62 Mohm.

With the sized rectifier (88/0.5 um diodes, 63 nH match) the same bench gives a narrow range,
and the loop bench now takes its lowest (134.8 kohm) and highest (141.4 kohm) values. These come
from one run a corner on the integrated design of commit 80087d7, whose rectifier and match are
the committed ones.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iout_0dbm_ua | 120.8 | 118.1 | 123.8 |
| rout_0dbm_kohm | 137.0 | 134.8 | 136.2 |
| iout_m10dbm_ua | 22.0 | 19.6 | 24.8 |
| rout_m10dbm_kohm | 134.9 | 136.9 | 141.4 |

What failed: at 1 uA of shunt current the store pole is the shunt's own gm over 200 pF, about
20 kHz, and with 62 Mohm in parallel nothing else lifts it. With 5 pF the crossover sat on that
pole and the margin at ff_hot was 37 degrees. Raising Rz to 500 kohm or 1 Mohm gave 53 and 70
degrees in the loop bench but made the 1.5 V/us restart of the block bench peak 20 to 70 mV
higher. Cc at 10 pF with Rz at 200 kohm keeps both.

The loop bench (`signoff sim signoff/harvester.toml loop --corner CORNER --samples 0`) with the
starting rectifier's range:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg (worst of six points) | 59.0 | 69.1 | 47.0 |
| pm at 1 uA, 41.7 kohm | 78.6 | 84.2 | 63.2 |
| pm at 1 uA, 62 Mohm | 59.0 | 69.1 | 47.0 |
| least pm at 30 uA and 1 mA | 104.6 | 94.9 | 99.4 |

With the sized rectifier's range and the power-good cell of the cold-start work, the worst
point is 1 uA at either resistance, and pm_deg is 66.3 degrees at tt, 74.6 at ss_cold and 52.2 at
ff_hot (the same command, on the integrated design before the well-dip work). Every operating
point starts afresh from its nodeset, which guides store to 1.24 V, the gate near its level for
each current and the power-good latch to its released state. The OTA's hold input is tied to gnd
in this bench (power-good released), because driven from pg_n one point at ss_cold left the
power-good latch half way with pg_n near 1.07 V. With the new power-good cell the operating point
at ss_cold failed at one of the six points until the deck added 1 Tohm from every node to gnd
(`.option rshunt`), since a few nodes of the comparator's slope kick carry no current at rest.

## The second operating point

The loop bench once found a second DC solution at 1 mA and ss_cold, with store at 1.109 V and
the shunt carrying the whole feed. While its nodesets were being settled it found another at
30 uA, 62 Mohm and ss_cold, with store at 0.94 V, where the pair has little headroom.
`benches/limstate.sp` starts a transient from each state: store and gate are pinned through
1 ohm that lets go over the first 10 ns, power-good is released, and the stand-in is the loop
bench's (`signoff sim extra/harvester.toml limstate --corner ss_cold --samples 0`).

| Figure | 1.109 V, 1.05 mA, 41.7 kohm | 0.94 V, 31 uA, 62 Mohm |
|---|---|---|
| start_shunt_ua | 1016 | 18.9 |
| store_min_v | 1.109 | 0.940 |
| store at 2 us (V) | 1.138 | 1.200 |
| end_store_v (59 to 60 us) | 1.231 | 1.230 |
| end_shunt_ua | 1019.5 | 30.0 |

Neither state holds. From 0.94 V the OTA pulls the gate to 0.04 V within 0.5 us and store is
back at the clamp within 5 us. From 1.109 V store climbs back at 2 to 5 mV/us, slew limited by
the 100 nA tail into Cc, and reaches the clamp after about 40 us. The same first run on the cells
of the starting commit (5 pF, tap_lim at 0.48) ended at 1.257 V. No transient in the clamp or
block benches came near either state. A slow recovery like this one remains, though, wherever
the gate has been lifted far above its level, as in the power-good release above.

## With the rectifier and power-good of the other branches

The same clamp bench on a copy of this branch with the RF intermediate's rectifier, wells and
match (commit 8687e1a) and the power-good and bias cells of commit e9c9069, whose cells are those
of d3ab793:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vstore_max_v | 1.2583 | 1.2556 | 1.2657 |
| vdev_max_v | 1.0964 | 1.1452 | 1.0343 |
| shunt_end_ua | 116.9 | 115.9 | 120.2 |
| well_min_v | -0.259 | -0.299 | -0.208 |
| run time (s) | 145 | 150 | 151 |

The lowest well voltage falls in the first cycles of each run, before the switches have charged
the wells (at ss_cold -0.299 V at 12 ns into the cold start and -0.142 V at 4 ns into the
restart). From 0.2 us on no well goes below -0.075 V there. The -0.1 V floor is missed at every
corner.

The rout bench on the RF intermediate of commit 35b887e (62 nH) gives 118.6 to 137 kohm and 19 to 25 uA at -10 dBm, and
120.5 to 126.5 uA at 0 dBm, all within the loop bench's range. With the power-good and bias
cells of d3ab793 (and the rectifier of 35b887e) the loop bench gives 59.1 degrees at tt and 47.1 at ff_hot. At ss_cold its
operating point for 1 uA and 41.7 kohm does not find the clamp: every step of the feed search
lands on power-good low with store between 0.77 and 1.10 V, so no margin is printed there. The
iq bench with those cells gives 1.223 uA at tt, the extra 170 nA being mostly the comparator's
doubled tail.

## Earlier failures

These were met while building the first cut, in a block bench that was not kept. Its figures
are not repeated here, since the circuit has changed since.

- The divider is slow. The rhigh string carries about 5 fF a unit, so on a 1.5 V/us rise tap_lim
  lags 0.48 of store by about 84 ns. A cap_cmim from the divider top to tap_lim lowered the
  turn-on peak but, with the slope kick, made the clamp relax at ss_cold, so the OTA takes its
  slope signal from store instead.
- A 100 nA tail cannot trip a detector in 50 ns. An adaptive tail with positive feedback fired
  100 ns after the onset and then held itself on through the input device's gate capacitance.
- The fast pull-up latched through the input pair when the comparison had a fixed threshold.
  It is now a ratio of the two pair halves.
- Mixed-width mirrors shifted that ratio enough to hold the path on below the onset. Every ratio
  in the sense path is made of 0.5 um unit fingers.
- Copying the pull-up current into the tail made the 1 mA point a positive-feedback equilibrium
  at ss_cold, so the copy was taken out.
- The shunt leaks about 24 nA at ff_hot with its gate at gnd. Minimum length has the highest
  threshold and so the least off current for the 12 um that 1 mA needs at ss_cold.
- A single hold device on pg_n failed at both ends: below 0.5 V pg_n lagged store and Cc lifted
  the gate, and above 1 V it sank more than the fast pull-up gives. The hold is now split into
  the capacitor hold at low store and the mirrored hold above it.

## The store falls back after power-good in a 0 dBm cold start

What failed: in the clamp bench's cold run at tt (whole harvester, 0 dBm available, from the CI
run of `make check` on commit c456f95, schematic, read from `clamp_cold.txt`) the store rose to
1.21 V by 3 us with pg high from about 2.4 us. About 1 us after pg rose the start-up hold let go,
the shunt gate went from 0.50 to 0.54 V, the shunt took 170 uA and the store fell to 1.014 V,
where it stayed with 121 uA in the shunt until the run stopped at 4.75 us. At ff_hot the cold
run ended the same way at 1.068 V. At ss_cold it reached the clamp (1.223 V). The restart, which
begins with the shunt gate pinned at gnd, reached the clamp at every corner.

Cause, as far as read from that run: below about 1.1 V of store the OTA's PMOS pair has no
headroom, so nothing but the released hold could pull the gate down, and the gate keeps the
charge that the Miller capacitor put on it during the rise. This is the second state of the loop
bench (store near 1.1 V with the shunt on) reached in a transient. The limstate bench found the
store climbing back from it at 2 to 5 mV/us at ss_cold, so it is left slowly, not held for good.

Not mended yet. The clamp rows hold, since they are peaks, and shunt_end_ua is read at the end of
the restart. The item stands in `signoff/pending` as limiter_release_collapse.
