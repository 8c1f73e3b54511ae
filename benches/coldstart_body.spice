* Cold start of the whole harvester from an empty store into 1 Mohm
* The deck that includes this sets vpk, the antenna's open-circuit peak, and runs the transient.

.include benches/sources.spice
.include cells/harvester.spice

* antenna, vpk^2 / 400 ohm available
Xsource rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}

Rload store 0 1meg
Xdut rf store pg vref ibias 0 harvester

* shunt current from a replica, as in the clamp bench
Ereplicastore replica_feed 0 store 0 1
Vreplica replica_feed replica_store 0
Ereplicagate replica_gate 0 xdut.gate 0 1
Xreplica replica_store replica_gate 0 shunt

* power-good rise as measure/coldstart.py counts it, for the decks that stop there
Brise rise 0 V = (v(store) > 0.2) * (v(pg) - 0.5 * v(store))

.save v(store) v(pg) v(xdut.gate) i(vreplica) v(rise)

* Trapezoidal steps with reltol 1e-3. The deck picks the step: 80 ps (13 a carrier cycle) gave
* the store within 0.2% of 40 ps after 2 us at tt, and 40 ps was within 1% of gear at 20 ps.
.option method=trap reltol=1e-3
