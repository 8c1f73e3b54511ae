* Model fit: the limiter holding the store against a staircase of current, as a rectifier feeds it.
* 50 uA charges the store into the clamp, then each step lasts 40 us, over the 10 us that the
* limiter takes to settle at a few uA.

Ifeed 0 store pwl(0 0 1u 50u 30u 50u 30.1u 5u 70u 5u 70.1u 10u 110u 10u 110.1u 20u 150u 20u
+ 150.1u 50u 190u 50u 190.1u 100u 230u 100u 230.1u 200u 270u 200u 270.1u 500u 310u 500u
+ 310.1u 1m 350u 1m)

* reference and bias
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}

* storage and housekeeping, wired as in the top level
Xstore store 0 storage
Xdiv store tap_pg tap_lim 0 divider
Xbias store ibias nb_ota nb_pg 0 bias
Xota store tap_lim vref gate nb_ota 0 0 ota
Vshunt store shunt_drain 0
Xshunt shunt_drain gate 0 shunt
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

* Gear steps: with trapezoidal steps ngspice stopped at 4.95 us, store near 1.1 V, with
* "Timestep too small" on store, with the rebuilt limiter in the deck.
.option method=gear
.save v(store) i(vshunt)
