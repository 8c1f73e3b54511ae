startup0_long: the datasheet's 0 dBm cold start taken to 50 us, for the store's return to the clamp

* 1 mW available into 50 ohm
.param vpk=0.6325

.include benches/coldstart_body.spice
.include benches/replica_shunt.spice

* Steps of 80 ps as in the coldstart benches, since at 40 ps the run took longer than signoff's
* 30 minutes.

.control
set wr_singlescale
set wr_vecnames
option noinit
tran 80p 50u 0 80p uic
let ishunt = i(vreplica)
wrdata startup0.txt v(store) v(pg) v(xdut.gate) ishunt
.endc

.end
