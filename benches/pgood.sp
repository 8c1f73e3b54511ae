Power-good thresholds on a storage ramp

.include benches/sources.spice
.include cells/harvester.spice
.include sg13g2_stdcell.spice

* storage ramp, 0 to 1.25 V and back, behind 1 kohm
* 10 mV/us. With every block extracted the nominal run at tt read the rise 3.9 mV higher and the
* hysteresis 9.4 mV wider than at 5 mV/us and 20 ns steps, and took a third of the time.
Vramp ramp 0 pwl(0 0 125u 1.25 250u 0)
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
* Trapezoidal steps of at most 50 ns. On the schematic ngspice stopped on 'timestep too small'
* at a latch flip in about one mismatch sample in ten with gear at 1 us steps, in one of 30 with
* gear at 0.1 us and at 50 ns, and in 3 of 30 at ss_cold with trapezoidal steps of 50 ns; with
* every block extracted, 30 of 30 samples ran at each corner with trapezoidal 50 ns steps.
option method=trap
tran 0.1u 250u 0 0.05u
wrdata pgood.txt v(store) v(pg)
.endc

.end
