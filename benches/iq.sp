Housekeeping current from the storage node

.include benches/sources.spice
.include sg13g2_stdcell.spice

* storage supply
* {vdd} until 300 us for the quiescent current, then 1.2, 1.1 and 1.0 V for the shunt current.
* The averaging windows are in measure/iq.py.
Vsupply supply 0 pwl(0 0 20u {vdd} 300u {vdd} 310u 1.2 400u 1.2 410u 1.1 500u 1.1 510u 1.0 600u 1.0)
Rsupply supply store 10

* every block's store lead
Vreference store reference_store 0
Vstorage store storage_store 0
Vdivider store divider_store 0
Vbias store bias_store 0
Vota store ota_store 0
Vshunt store shunt_drain 0
Vpgood store pgood_store 0
Vload store load_store 0

* reference and bias
Vref vref 0 {vref}
Xref reference_store ibias refbias i0={ibias}

* housekeeping, wired as in the top level
Xstore storage_store 0 storage
Xdiv divider_store tap_pg tap_lim 0 divider
Xbias bias_store ibias nb_ota nb_pg 0 bias
Xota ota_store tap_lim vref gate nb_ota 0 0 ota
Xshunt shunt_drain gate 0 shunt
Xpg pgood_store tap_pg vref nb_pg pg pg_n 0 pgood

* pg load
Xload pg_load pg load_store 0 sg13g2_inv_1

.save i(vsupply) i(vreference) i(vstorage) i(vdivider) i(vbias) i(vota) i(vshunt) i(vpgood) i(vload)

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 0.05 us: with 1 us steps, and at ss_cold with 0.1 us, the power-good latch
* flip stopped ngspice on 'timestep too small'.
tran 1u 600u 0 0.05u
wrdata iq.txt i(vsupply) i(vreference) i(vstorage) i(vdivider) i(vbias) i(vota) i(vshunt) i(vpgood) i(vload)
.endc

.end
