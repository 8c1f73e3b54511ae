Limiter thresholds: shunt current against a stepped store, with the hold as the circuit leaves it

.include benches/sources.spice

* store from a source, stepped in 0.5 mV from 1.1 to 1.35 V
Vstore store 0 1.2

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}
Xbias store ibias nb_ota nb_pg 0 bias

* divider, limiter and storage, wired as in the top level; the shunt current read in series
Xstore store 0 storage
Xdiv store tap_pg tap_lim 0 divider
Xota store tap_lim vref gate nb_ota 0 ota
Vshunt store drain 0
Xshunt drain gate 0 shunt

* The hold's two devices and the tail are read by their channel currents, so nothing sits in
* the cell's own leads.
.save i(vshunt) @n.xota.xmh.nsg13_lv_nmos[ids] @n.xota.xmg.nsg13_lv_nmos[ids] @n.xota.xmtail.nsg13_lv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
dc vstore 1.1 1.35 0.0005
let ishunt = i(vshunt)
let ihold = @n.xota.xmh.nsg13_lv_nmos[ids] + @n.xota.xmg.nsg13_lv_nmos[ids]
let itail = @n.xota.xmtail.nsg13_lv_pmos[ids]
wrdata limstatic.txt ishunt ihold itail
.endc

.end
