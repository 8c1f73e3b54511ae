Power-good rise on a short storage ramp, comparator alone

.include benches/sources.spice
.include cells/divider.spice
.include cells/bias.spice
.include sg13g2_stdcell.spice

* storage ramp, 0 to 1.25 V and back in 150 us, behind 1 kohm
* About 17 mV/us, which moves the rise by a few millivolts against the slow harvester ramp.
Vramp ramp 0 pwl(0 0 75u 1.25 150u 0)
Rramp ramp store 1k

* reference, bias and taps as in the top level
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}
Xdiv store tap_pg tap_lim 0 divider
Xbias store ibias nb_ota nb_pg 0 bias

Xdut store tap_pg vref nb_pg pg pg_n 0 pgood

* pg load
Xload pg_load pg store 0 sg13g2_inv_1

.save v(store) v(pg)

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 150u 0 0.02u
wrdata pgood.txt v(store) v(pg)
.endc

.end
