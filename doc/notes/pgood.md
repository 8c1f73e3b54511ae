# Power-good and bias notes

The comparator is an NMOS pair whose tail is the bias mirror's nb_pg output, loaded by PMOS
diodes with cross-coupled PMOS beside them. The cross-coupled devices are 9.5 times the diodes,
so the latch flips when one side of the pair carries 9.5 times the other. In weak inversion that
is about 60 mV at the input, a rise near 1.10 V and a fall near 0.90 V of store. pg_n is pulled
up by a copy of the b side and down by a mirrored copy of the a side, and pg comes from an
inverter. The bias cell is a 1:1 NMOS mirror of the 100 nA reference, 2u/10u.

We take the tail straight from the mirror instead of through a PMOS copy. A PMOS tail needs a
PMOS pair, and at the 0.9 V fall a PMOS pair has about 0.3 V above its 0.55 to 0.6 V inputs,
less than one Vsg.

The notes below are the failures we met while building the first cut.

## The output followed store from 0 V

The first output stage lifted pg through a copy of the a-side diode and pulled pg_n down through
an 8:1 mirror. We expected a and b to sit at store while the bias was still off. They do not.
The bias mirror's 10 um NMOS have a threshold near 0.2 V, and vref holds M2's gate at 0.6 V from
the start, so the pair pulls a and b toward gnd while the PMOS loads cannot yet hold them up.
Every PMOS gated from a or b then conducts, the 8:1 pull-down won, and pg sat at store from 0.1
to 0.3 V at every corner, which reads as a rise at 0.2 V.

We turned the ratio round. pg_n's pull-up (M6, from b) is now sixteen times its pull-down path
(M5 into the M7 and M8 mirror), and pg's inverter is skewed low with a long NMOS against a short
narrow PMOS. pg_n then follows store from zero, and M6 draws nothing once pg_n is there.

## A weak always-on pull-up costs too much

A PMOS with its gate at gnd, 0.15 um by 10 um, passes 0.58 uA at 1.2 V at every corner, about
three times the comparator's whole budget, and a stack weak enough for 20 nA would take some
thirty devices in series. We rely on the M6 ratio instead.

## The pull-down mirror leaked and mismatched at ff_hot

With M7 and M8 at 1u/2u, one sample in 30 at ff_hot failed with pg just above half of store
between 0.23 and 0.36 V on the up ramp. At 85 C a 1u/2u NMOS leaks 4.6 nA at Vgs = 0, about as
much as a 2 um M6 passes at store = 0.15 V. Short devices leak far less (0.28 nA for 0.5u/0.13u)
but at 0.3u/0.13u the mirror mismatch is a factor of two at one sigma. M7 and M8 are now
1u/0.13u and M6 is 8 um. Over 30 samples at each corner, pg_n then stays above 0.55 of store
(ss_cold) and 0.94 (tt, ff_hot) before the rise, and pg below 3% of store.

## The latch flip stopped ngspice

With 1 us steps, 3 of 30 mismatch runs at tt stopped with "timestep too small" at a latch flip,
and about one in ten at ss_cold. No option that we tried removed it (abstol, gmin, rshunt,
itl4, trapezoidal integration), and an ideal divider or storage capacitor did not either.
Steps of at most 0.1 us did: no failure in 90 mismatch runs at each corner. The bench keeps that
limit, and a run of the whole harvester takes about 8 s of CPU.

## Hysteresis

A ratio of 5.6 gave only 46 mV at the input (rise 1.076 V, fall 0.924 V at tt). We raised it to
9.5 for 1.10 V and 0.90 V. The rise moves little with temperature (1.096 V at ss_cold, 1.106 V
at ff_hot), less than the weak-inversion slope alone would give.
