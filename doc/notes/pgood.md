# Power-good and bias notes

The comparator is an NMOS pair whose tail is the bias mirror's nb_pg output, loaded by PMOS
diodes with cross-coupled PMOS beside them. The cross-coupled devices are 9.5 times the diodes,
so the latch flips when one side of the pair carries 9.5 times the other. In weak inversion that
is about 60 mV at the input, a rise near 1.10 V and a fall near 0.90 V of store
(doc/notes/pg-threshold.md). The latch output n is pulled up by a copy of the b side and down by
a mirrored copy of the a side, and pg comes from an inverter. pg_n, which holds the limiter off
during a cold start, is pg inverted once more, so whatever the limiter hangs on it never loads
the latch's output node n. The bias cell is an NMOS mirror of the 100 nA reference, 2u/10u, with
two outputs in parallel for the comparator's 200 nA tail.

We take the tail straight from the mirror instead of through a PMOS copy. A PMOS tail needs a
PMOS pair, and at the 0.9 V fall a PMOS pair has about 0.3 V above its 0.55 to 0.6 V inputs,
less than one Vsg.

Three parts serve a cold start, where store rises 30 to 200 times faster than on the pgood
bench's ramp:

| Part | Devices | Does | Draws at rest |
|---|---|---|---|
| store follower | Cf, 0.1 pF from store to n | carries n up with a fast rise, so pg stays low | nothing |
| release boost | Mq, Mp, Mn into the M7 and M8 mirror | about 1 uA on n from the flip of the latch until pg is up | nothing |
| slope kick | Cs, Md, Mk, Mi | draws four times 0.2 pF times the slope of store from node a while inp is high, so the latch flips sooner on a fast rise | nothing |

The housekeeping current at 1.2 V is 1.200 uA at tt, against 1.5 uA (schematic,
`signoff sim signoff/harvester.toml iq --corner tt --samples 0` at commit 5989617), and
1.223 uA with the divider, OTA and shunt of commit 058c3f6. The first cut drew 1.03 uA. The
extra 0.17 uA is the second 100 nA of tail and the rest current of M5, which is half of the a
side.

The notes below are the failures we met, with their cause and what we did.

## The output followed store from 0 V

The first output stage lifted pg through a copy of the a-side diode and pulled its input down
through an 8:1 mirror. We expected a and b to sit at store while the bias was still off. They do
not. The bias mirror's 10 um NMOS have a threshold near 0.2 V, and vref holds M2's gate at 0.6 V
from the start, so the pair pulls a and b toward gnd while the PMOS loads cannot yet hold them
up. Every PMOS gated from a or b then conducts, the 8:1 pull-down won, and pg sat at store from
0.1 to 0.3 V at every corner, which reads as a rise at 0.2 V.

We turned the ratio round. The pull-up of n (M6, from b) is now eight times its pull-down path
(M5 into the M7 and M8 mirror), and pg's inverter is skewed low with a long NMOS against a short
narrow PMOS. n then follows a slow rise of store from zero, and M6 draws nothing once n is
there.

## A weak always-on pull-up costs too much

A PMOS with its gate at gnd, 0.15 um by 10 um, passes 0.58 uA at 1.2 V at every corner, about
three times the comparator's whole budget, and a stack weak enough for 20 nA would take some
thirty devices in series. We rely on the M6 ratio instead.

## The pull-down mirror leaked and mismatched at ff_hot

With M7 and M8 at 1u/2u, one sample in 30 at ff_hot failed with pg just above half of store
between 0.23 and 0.36 V on the up ramp. At 85 C a 1u/2u NMOS leaks 4.6 nA at Vgs = 0, about as
much as a 2 um M6 passes at store = 0.15 V. Short devices leak far less (0.28 nA for 0.5u/0.13u)
but at 0.3u/0.13u the mirror mismatch is a factor of two at one sigma. M7 and M8 are 1u/0.13u.
The same holds for the slope kick's Md and Mk, which are short for the same reason.

## pg pulsed high in a fast cold start

In a 0 dBm cold start the first cut's pg rose above half of store at 0.48 V, 1.2 us into the
run (coldstart0 at tt on the first cut's cells, schematic). Store rises at about 0.4 V/us
there, and M6 lifts the latch output by tens of nA against some 25 fF, so it fell behind store
and the inverter followed store instead. Cf, 0.1 pF of cap_cmim from store to that node (now
n), carries it up with store. In the schematic it is four times the rest of n. The drawn
wiring adds 9.6 fF from n to gnd, 7.4 fF to store and 7.0 fF to other nodes
(build/extracted/pgood.spice from `signoff extract signoff/pgood.toml pgood`), so in the drawn
cell Cf is less than four times the rest. At 0.45 V/us it passes 45 nA, well within what M6
and the M8 mirror hold. With it, pg stays below 13% of store until store passes 1.0 V in
every cold start (doc/notes/coldstart.md).

## pg released microseconds late

Once the latch has flipped, M8 pulls n down with a copy of half the a-side current, about
100 nA, against Cf and the gates on n. That takes microseconds, while a -10 dBm cold start
moves store by about 0.07 V a microsecond near 1.1 V. The release boost adds about 1 uA through
Mq, gated by a, in series with Mp, gated by pg, and Mn, gated by b. It conducts only from the
flip until pg is up, so it costs nothing at rest, and Mn keeps it off at low store, where the
pair pulls a low together with b.

## The limiter's hold loaded pg_n

The limiter's start-up hold now reaches its gate through 1 Mohm and 1 pF, so that it lets go
about 1 us after power-good. With pg_n taken straight from the latch output, that RC drew up to
0.5 uA from it on a 0 dBm rise, ten times what Cf supplies, and pg rose above half of store at
0.26 V, 0.40 us into coldstart0 at ff_hot (schematic, commit 054d317's pgood cell with the
limiter cells of commit 058c3f6). pg_n now comes from an inverter on pg, 1u/0.13u against
0.5u/0.13u, which drives the RC from store, and the same run keeps pg below 1% of store until
store passes 1.0 V.

## The latch flipped late on a fast rise

With the follower and the boost alone, coldstart0 at tt released pg with store at 1.253 V,
3.55 us into the run and 0.5 us after store passed 1.10 V (schematic, commit df1e01e). At
200 nA the latch needs a few hundred ns to swing a and b once the input passes its threshold,
and the divider lags store by about 25 mV there. Shorter loads (0.5 um instead of 4 um) and the
second 100 nA of tail helped only a little. The slope kick draws current from node a in
proportion to the slope of store, so the flip comes earlier on a fast rise and not at all
earlier on the slow ramp of the pgood bench. Mi, gated by inp, keeps the kick off at low store.

A capacitor from store to tap_pg would have cancelled the divider's lag too, but it leads
tap_lim as well, and in a trial on a fast ramp of store it turned the shunt on well below the
limiter's onset, so the kick stays inside the comparator.

## The latch flip stopped ngspice

With 1 us steps, 3 of 30 mismatch runs at tt stopped with "timestep too small" at a latch flip,
and about one in ten at ss_cold. No option that we tried removed it (abstol, gmin, rshunt,
itl4, trapezoidal integration), and an ideal divider or storage capacitor did not either.
Steps of at most 0.1 us did for the first cut. With the faster latch, one of 30 runs at tt
still stopped at the fall with 0.1 us steps, and one of 30 at ss_cold with gear at 50 ns. With
trapezoidal steps of 50 ns all 90 runs passed on our own cells, but with the resized rectifier
and the present limiter 3 of 30 stopped at ss_cold at the rise. The bench now takes trapezoidal
steps of at most 20 ns over a ramp twice as fast (5 mV/us), which costs about 23 s of CPU a
sample, and all 90 runs with the resized rectifier passed (doc/notes/pg-threshold.md).

The iq bench ramps its supply with 1 us steps and stopped in the same way. Without wire loads
on q1 and q2 it stopped at tt, and with 5 fF on node c it stopped at 5 of 17 runs (iq at tt,
ss_cold and ff_hot, and at tt with `--at temp=T` from -20 to 85 C, on a copy of the tree). With
5 fF on q1 and q2 and 20 fF on c it ran at all 17.

## Hysteresis

A ratio of 5.6 gave only 46 mV at the input (rise 1.076 V, fall 0.924 V at tt). We raised it to
9.5 for 1.10 V and 0.90 V.

## The limiter's tap lead released pg at 0.56 V of store

What failed: with the rebuilt limiter, whose Cl leads tap_lim on a rise of store, coldstart0 at
ff_hot (`signoff sim signoff/harvester.toml coldstart0 --corner ff_hot --samples 0`, rectifier
and shunt extracted) raised pg at 0.557 V of store, so harvest_0dbm printed no time there; tt
and ss_cold rose at 1.07 and 1.10 V.

Cause, read from a 1.2 us copy of that run with every node saved: Cl lifts the whole string, so
tap_pg stood at 0.61 of store instead of trailing 0.60. At 0.48 V of store inp was 0.29 V, and
Mi (4/0.13 um) passed enough of the slope kick's current at ff_hot to pull node a to 0.21 V
while node b rose with store, and the latch flipped to the released state.

Fix: Mi is 1 um wide, a quarter of its current at the same inp, while at 0.66 V of inp (the
rise near 1.1 V) it still passes far more than the kick's 0.36 uA. The same 1.2 us copy then
kept node a high and raised pg near 1.06 V of store, and coldstart0 gave v_pg 1.085, 1.104 and
1.049 V at tt, ss_cold and ff_hot (same command at every corner).
