* Cold start of the whole harvester from an empty store into 1 Mohm
* The deck that includes this sets vpk, the antenna's open-circuit peak, and runs the transient.

.include benches/sources.spice
.include cells/harvester.spice

Xdut rf store pg vref ibias 0 harvester
Xsrc rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Rload store 0 1meg
Xref store ibias refbias i0={ibias}
Vref vrefsrc 0 {vref}
Rvref vrefsrc vref 10k

* power-good rise as measure/coldstart.py counts it, for the decks that stop there
Brise rise 0 V = (v(store) > 0.2) * (v(pg) - 0.5 * v(store))

.save v(store) v(pg) v(rise)

* Trapezoidal steps with reltol 1e-3. The deck picks the step: 80 ps (13 a carrier cycle) gave
* the store within 0.2% of 40 ps after 2 us at tt, and 40 ps was within 1% of gear at 20 ps.
.option method=trap reltol=1e-3
