# Limiter notes

The limiter is a five-transistor OTA with a PMOS pair and an NMOS mirror, Miller compensated by
5 pF and 200 kohm from the shunt gate to store, with a fast overvoltage path beside it. The
notes below are the failures we met while building the first cut, with their cause and what we
did. The turn-on figures come from a block bench in which a 0.33 mA source with 50 kohm in
parallel stands in for the rectifier (1.5 V/us into 200 pF from store = 1.19 V), since the
rectifier and storage cells were still placeholders.

## The divider is slow

The rhigh string carries about 5 fF per unit, so at 1.5 V/us tap_lim lags 0.48 of store by
60 mV, the same as 84 ns. A cap_cmim of 90 to 120 fF from the divider top to tap_lim
compensates it and lifts tap_lim a little ahead of store on a fast rise. It lowered the turn-on
peak by 10 to 20 mV, but together with the slope kick below it made the clamp relax at ss_cold
(store swinging 1.20 to 1.33 V for microseconds), so the divider stays as drawn and the OTA
takes its own slope signal from store.

## A 100 nA tail cannot trip a detector in 50 ns

Our first fast path was an adaptive tail with positive feedback: a dead-zone copy of the pair
imbalance fed back into the tail. Every node it had to move was a weak-inversion node at tens
of nA, and its trip node started from near gnd, so it fired 100 ns after the onset and store
peaked at 1.38 V. Once it fired, the tail node jumped by 0.3 V and kicked tap_lim up through
the input device's gate capacitance, which held the boost on. We now sense the overdrive with a
split of the inn half and a current comparison at node e, and add a 96 fF slope kick from store
into the sense diode, which trips the path within a few tens of ns on a fast rise.

## The fast pull-up latched through the input pair

With a fixed comparison threshold, the pull-up lifted out above the tail node, M2a conducted
backwards into the tail, the sensed current grew and the path held itself on at store = 1.19 V
(found in the operating point, gate at 1.14 V). The comparison is now a ratio of the two pair
halves, so it cannot trip while tap_lim is below vref, however much current reaches the tail.

## Mixed-width mirrors shifted the threshold

The ratio was first built from devices of different widths. The narrow-width threshold shift
alone kept the path on below the onset at the operating point. Every ratio in the sense path is
now made of 0.5 um unit fingers.

## An adaptive tail made the 1 mA point bistable

Copying the pull-up current into the tail as well settled the clamp faster (peaks 1.274, 1.258
and 1.285 V at tt, ss_cold and ff_hot with the divider cap). At ss_cold the loop bench then found
a 1 mA operating point with a loop gain of -240 at DC, a positive-feedback equilibrium, so we
took the tail copy out. The loop now has 78 to 108 degrees at every corner and current.

## Shunt off current at ff_hot

At 85 C the fast NMOS leaks 1.8 nA per um at minimum length with its gate at gnd, and longer
channels leak more because of the halo. 1 mA at ss_cold with the gate at store minus 0.2 V needs
about 12 um, so the shunt leaks 24 nA with its gate at gnd and 48 nA at store 30 mV below the
onset, where the OTA leaves 30 mV on the gate. The 20 nA target at ff_hot is missed. At tt the
shunt leaks 0.4 nA.

## Hold against the fast path

The hold device (0.5/10 um) sinks several uA once store is above 1 V, more than the fast
pull-up gives, so with hold asserted all the way a 0 dBm start from zero is not clamped in the
block bench (store passes 1.7 V). At the low end it is too weak: at 0.22 V/us the Miller
current and the slope kick lift the gate to 0.38 V at tt and 0.45 V at ss_cold before power-good
releases. Both ends are still open. The clamp bench's cold-start run checks the first with the
real comparator once the rectifier exists.

## Turn-on attempts on clamp_store

| Attempt | Fast path | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | adaptive tail with positive feedback | 1.383 V | not run | not run |
| 2 | ratio comparator, pull-up, 150 fF kick, tail copy, divider cap | 1.274 V | 1.258 V | 1.285 V |
| 3 | ratio comparator, pull-up, 96 fF kick (kept) | 1.305 V | 1.308 V | 1.304 V |

Attempt 2 was dropped for the bistable loop above. The kept design misses the 1.3 V row by up
to 8 mV in the block bench at 1.5 V/us, which is the upper end of the rectifier current that we
expect at 0 dBm.
