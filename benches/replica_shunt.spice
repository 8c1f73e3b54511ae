* Shunt current of a cold start from a replica, as in the clamp bench
* Kept out of coldstart_body.spice, so that the -10 dBm cold start keeps the netlist, and so the
* time steps, that its figures came from.

Ereplicastore replica_feed 0 store 0 1
Vreplica replica_feed replica_store 0
Ereplicagate replica_gate 0 xdut.gate 0 1
Xreplica replica_store replica_gate 0 shunt

.save v(xdut.gate) i(vreplica)
