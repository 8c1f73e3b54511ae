startup0: 0 dBm available from an empty store into 1 Mohm, 12 us, for the datasheet

* 1 mW available into 50 ohm
.param vpk=0.6325

.include benches/coldstart_body.spice
.include benches/replica_shunt.spice

* The clamp bench's cold run, taken to its 12 us cap instead of stopping once store has held for
* 500 ns, so the limiter's hold release is in the run.
.control
set wr_singlescale
set wr_vecnames
option noinit
tran 40p 12u 0 40p uic
let ishunt = i(vreplica)
wrdata startup0.txt v(store) v(pg) v(xdut.gate) ishunt
.endc

.end
