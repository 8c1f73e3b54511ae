startup0_long: the datasheet's 0 dBm cold start taken to 50 us, for the store's return to the clamp

.include benches/startup0_body.spice

.control
set wr_singlescale
set wr_vecnames
option noinit
tran 40p 50u 0 40p uic
let ishunt = i(vreplica)
wrdata startup0.txt v(store) v(pg) v(xdut.gate) ishunt
.endc

.end
