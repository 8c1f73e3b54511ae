coldstart0: 0 dBm available from an empty store into 1 Mohm, until 10 us after power-good

* 1 mW available into 50 ohm
.param vpk=0.6325

.include benches/coldstart_body.spice
.include benches/replica_shunt.spice

* The run stops at the first pg rise and resumes for 10 us from there, or ends unrisen at 110 us,
* which measure/coldstart.py fails. It goes 1 ns further, since the stop command takes its time
* with six digits. Every step is written, since the shunt current is read as 10 ns means and a
* coarser table would alias the carrier.
.control
set wr_singlescale
set wr_vecnames
option noinit
stop when v(rise) > 0
tran 80p 110u 0 80p uic
let last = length(time) - 1
let risen = v(rise)
if risen[last] > 0
  let rise_time = time[last]
  let finish = rise_time + 10.001u
  echo pg rises at $&rise_time s and the run continues to $&finish s
  delete all
  stop when time > $&finish
  resume
end
let ishunt = i(vreplica)
wrdata coldstart.txt v(store) v(pg) ishunt
.endc

.end
