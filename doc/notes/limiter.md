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

The first hold device (0.5/10 um, gate at pg_n) failed at both ends. With the real power-good
cell, pg_n lags store below about 0.5 V (0.14 V at store = 0.4 V), so Cc lifted the gate with
store and the shunt drew 8.8 uA at store = 0.4 V during a -10 dBm start at tt. Above 1 V the
same device sank several uA, more than the fast pull-up gives, so a 0 dBm start from zero
passed 1.48 V at tt with pg still low.

We now split the hold in two. Below about 0.7 V a 0.5 pF cap_cmim carries a node x up with
store, and x holds the gate through its own NMOS and cuts the fast pull-up off at Msw, since
the kick would otherwise trip e while the pair is dead. x is emptied by an NMOS on nb once the
bias diode has headroom, so it draws nothing at rest. Above that, pg_n drives a hold device in
series with a 12:1 mirror of the inp side current. It sinks about 1 uA below the onset and lets
go by itself as tap_lim passes vref, so the fast path acts with pg low.

The figures below come from the block bench in /tmp with the real power-good and bias cells, a
current source with 50 kohm standing in for the rectifier (45 uA for -10 dBm, 330 uA for
0 dBm), 200 pF and 1 Mohm.

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| -10 dBm from 0 V, largest shunt current up to store = 1.1 V | 13 nA | 4.7 nA | 58 nA |
| 0 dBm from 0 V with pg low, store peak | 1.271 V | 1.288 V | 1.280 V |
| limiter_pm (loop bench) | 78.0 deg | 78.3 deg | 53.9 deg |

At ff_hot most of the 58 nA is the shunt's own off current (24 nA with its gate at gnd), and the
1 uA margin at ff_hot fell from 78 to 54 degrees with the mirror on d1.

## Turn-on attempts on clamp_store

| Attempt | Fast path | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | adaptive tail with positive feedback | 1.383 V | not run | not run |
| 2 | ratio comparator, pull-up, 150 fF kick, tail copy, divider cap | 1.274 V | 1.258 V | 1.285 V |
| 3 | ratio comparator, pull-up, 96 fF kick | 1.305 V | 1.308 V | 1.304 V |
| 4 | as 3, with the split hold (kept) | 1.313 V | 1.323 V | 1.310 V |

Attempt 2 was dropped for the bistable loop above. In attempt 4 the 12 um hold mirror loads d1
with its gate and slows the turn-on by 8 to 15 mV. A 24 um mirror cost 17 mV, and a fixed hold
current from a tail copy kept the attempt 3 figures (1.307 V at tt) but did not release at
0 dBm (1.378 V). The kept design misses the 1.3 V row by up
to 8 mV in the block bench at 1.5 V/us, which is the upper end of the rectifier current that we
expect at 0 dBm.

## A second operating point at 1 mA, ss_cold

After power-good's tap moved to 0.64 of store, the loop bench's operating point at 1 mA and
ss_cold (a whole `signoff run`) landed on store = 1.109 V with the shunt carrying the 1 mA, and
a loop gain of -5.8 at 1 Hz, so no phase margin could be read. At that level tap_lim is below
vref, so the solution is not the clamp. The bench now sets store to 1.25 V as a nodeset as well
as pg, and finds the clamp at 1.257 V with 88 degrees. Whether the second solution can be
reached in a transient has not been run yet, so it stands as the open item
`limiter_second_state` in signoff/pending.
