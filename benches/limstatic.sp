Limiter thresholds: shunt current against a stepped store, with the hold as the circuit leaves it

.include benches/sources.spice

* the blocks around the limiter, for a configuration that lists the ota alone
.include cells/storage.spice
.include cells/divider.spice
.include cells/bias.spice
.include cells/shunt.spice

* store from a source, stepped in 0.5 mV from 1.1 to 1.35 V
Vstore store 0 1.2

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}
Xbias store ibias nb_ota nb_pg 0 bias

* divider, limiter and storage, wired as in the top level
Xstore store 0 storage
Xdiv store tap_pg tap_lim 0 divider

* The hold returns to gnd through its own port, and the store and nb leads are read in series:
* an extracted ota renumbers its devices, so their channel currents can't be probed by name.
Xota ota_store tap_lim vref gate ota_nb 0 hold ota
Vota store ota_store 0
Vnb ota_nb nb_ota 0
Vhold hold 0 0
Vshunt store drain 0
Xshunt drain gate 0 shunt

.save i(vshunt) i(vhold) i(vota) i(vnb)

.control
set wr_singlescale
set wr_vecnames
dc vstore 1.1 1.35 0.0005
let ishunt = i(vshunt)
let ihold = i(vhold)

* At DC the store lead carries the bias leg and the tail, and the nb lead the bias leg alone.
let itail = i(vota) - i(vnb)
wrdata limstatic.txt ishunt ihold itail
.endc

.end
