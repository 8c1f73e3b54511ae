Power-good thresholds on a storage ramp

.include benches/sources.spice
.include cells/harvester.spice
.include sg13g2_stdcell.spice

* storage ramp, 0 to 1.25 V and back, behind 1 kohm
Vramp ramp 0 pwl(0 0 500u 1.25 1m 0)
Rramp ramp store 1k

* RF port terminated, no carrier
Rport rf 0 50

* reference and bias
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}

Xdut rf store pg vref ibias 0 harvester

* pg load
Xload pg_load pg store 0 sg13g2_inv_1

.save v(store) v(pg)

.control
set wr_singlescale
set wr_vecnames
* Trapezoidal steps of at most 50 ns: with gear, ngspice stopped on 'timestep too small' at the
* latch flip in about one mismatch sample in ten at 1 us steps, and still in one of 30 at 0.1 us
* and at 50 ns.
option method=trap
tran 0.1u 1m 0 0.05u
wrdata pgood.txt v(store) v(pg)
.endc

.end
