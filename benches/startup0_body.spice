* 0 dBm available from an empty store into 1 Mohm, with the shunt current from a replica
* The deck that includes this runs the transient and writes startup0.txt.

.include benches/sources.spice
.include cells/harvester.spice

* antenna, 0 dBm available (vpk^2 / 400 ohm = 1 mW)
Xsource rf 0 rfsource vpk=0.6325 freq=953e6 ramp=20n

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

.save v(store) v(pg) v(xdut.gate) i(vreplica)

* the clamp bench's integration, for its 40 ps steps
.option method=trap reltol=1e-3
