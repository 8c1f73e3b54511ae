rfremove: the carrier stops with the store at the clamp, until power-good falls

.include benches/sources.spice
.include cells/harvester.spice

* 0 dBm available until 3 us, then nothing
Xsource rf 0 rfsource vpk=0.6325 freq=953e6 ramp=20n stop=3u

Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}

Rload store 0 1meg
Xdut rf store pg vref ibias 0 harvester

* store charged near the clamp, pumped nodes at their share of it, power-good released
.ic v(store)=1.25 v(pg)=1.25 v(xdut.pg_n)=0
+ v(xdut.xrect.a1)=0.21 v(xdut.xrect.b1)=0.42 v(xdut.xrect.a2)=0.62
+ v(xdut.xrect.b2)=0.83 v(xdut.xrect.a3)=1.04

* pg through half of store once the carrier has gone, so the run stops at the fall
Bfall fall 0 V = (time > 3.1u) * (0.5 * v(store) - v(pg))

.save v(store) v(pg) v(xdut.gate) v(fall)

.control
set wr_singlescale
set wr_vecnames
option noinit
stop when v(fall) > 0
tran 1n 200u 0 1n uic

meas tran store_max_v max v(store) from=0 to=3u
meas tran store_on_v avg v(store) from=2.5u to=3u
meas tran gate_on_v avg v(xdut.gate) from=2.5u to=3u
meas tran t_release when v(store)=1.15 fall=1 from=3u
meas tran gate_release_v find v(xdut.gate) at=t_release
meas tran t_fall when v(fall)=0 rise=1 from=3.1u
meas tran pg_fall_v find v(store) at=t_fall
meas tran gate_fall_v find v(xdut.gate) at=t_fall
echo "store_max_v = $&store_max_v"
echo "store_on_v = $&store_on_v"
echo "gate_on_v = $&gate_on_v"
echo "gate_release_v = $&gate_release_v"
echo "pg_fall_v = $&pg_fall_v"
echo "gate_fall_v = $&gate_fall_v"
.endc

.end
