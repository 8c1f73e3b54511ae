* Cold start from an empty store into 1 Mohm, until power-good
* The deck that includes this sets vpk, the antenna's open-circuit peak.

.include benches/sources.spice
.include cells/harvester.spice

Xdut rf store pg vref ibias 0 harvester
Xsrc rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Rload store 0 1meg
Xref store ibias refbias i0={ibias}
Vref vrefsrc 0 {vref}
Rvref vrefsrc vref 10k

* power-good rise as measure/coldstart.py counts it, so the run stops there
Brise rise 0 V = (v(store) > 0.2) * (v(pg) - 0.5 * v(store))

* Trapezoidal steps of 80 ps (13 a carrier cycle) take a quarter of the CPU of gear at 20 ps.
* At tt they gave the store within 0.2% of 40 ps steps after 2 us, and 40 ps steps were within
* 1% of gear at 20 ps after 1 us.
.option interp method=trap reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
stop when v(rise) > 0
tran 10n 110u 0 80p uic
wrdata coldstart.txt v(store) v(pg)
.endc
