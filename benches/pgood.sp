Power-good thresholds on a storage ramp

.include benches/sources.spice
.include cells/harvester.spice
.include sg13g2_stdcell.spice

* storage ramp, 0 to 1.25 V and back, behind 1 kohm
* 5 mV/us, slow enough that the latch's flip time moves the thresholds by about 1 mV.
Vramp ramp 0 pwl(0 0 250u 1.25 500u 0)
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
* Trapezoidal steps of at most 20 ns. ngspice stopped on 'timestep too small' at a latch flip
* in about one mismatch sample in ten with gear at 1 us steps, in one of 30 with gear at 0.1 us
* and at 50 ns, and in 3 of 30 at ss_cold with trapezoidal steps of 50 ns and the resized
* rectifier.
option method=trap
tran 0.1u 500u 0 0.02u
wrdata pgood.txt v(store) v(pg)
.endc

.end
