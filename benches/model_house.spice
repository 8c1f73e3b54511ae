* Model fit: housekeeping and power-good on a slow store ramp, no RF path.
* Up to 1.2 V at 5 mV/us past power-good's rise, below the clamp, then down to 0.5 V past its fall.

Vsupply supply 0 pwl(0 0 240u 1.2 380u 0.5)
Rsupply supply store 10

* reference and bias
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}

* housekeeping, wired as in the top level
Xdiv store tap_pg tap_lim 0 divider
Xbias store ibias nb_ota nb_pg 0 bias
Xota store tap_lim vref gate nb_ota 0 0 ota
Vshunt store shunt_drain 0
Xshunt shunt_drain gate 0 shunt
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

.option method=trap
.save v(store) v(pg) i(vsupply) i(vshunt)
