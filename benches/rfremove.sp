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

* The store starts at 1.18 V, 0.95 of the clamp, the level of the clamp bench's restart: above
* power-good's rise, so pg settles high by itself, and below the limiter's onset, so the shunt
* gate at gnd is where the limiter rests. The operating point is found with store, gate and the
* pumped nodes (at their share of store) pinned through 1 ohm, and the pins let go over the first
* nanosecond, as in the clamp bench's restart; the carrier then lifts the store to the clamp.
* An .ic with uic instead left the storage capacitor's inner node at 0 V, so the store fell to
* 5 mV at the first step and dragged every node hung on it by capacitors 1.25 V below gnd, the
* limiter's common source among them. Pinned at 1.24 V, above the clamp, the operating point
* had the shunt carrying the pin's current, and once let go it emptied the store to 0.92 to
* 1.02 V, with the gate left at 0.44 to 0.62 V while the carrier lasted. Pinned at 1.24 V with
* the gate at gnd, a state the limiter never leaves the store in above its onset, the hold was on
* and the store rose to 1.33 to 1.35 V before the shunt caught the carrier's current.
.param vstart=1.18
.func release() max(0, 1 - time / 1n)
Bpinstore store 0 I = release() * (v(store) - {vstart})
Bpingate xdut.gate 0 I = release() * v(xdut.gate)
Bpina1 xdut.xrect.a1 0 I = release() * (v(xdut.xrect.a1) - {vstart / 6})
Bpinb1 xdut.xrect.b1 0 I = release() * (v(xdut.xrect.b1) - {vstart / 3})
Bpina2 xdut.xrect.a2 0 I = release() * (v(xdut.xrect.a2) - {vstart / 2})
Bpinb2 xdut.xrect.b2 0 I = release() * (v(xdut.xrect.b2) - {2 * vstart / 3})
Bpina3 xdut.xrect.a3 0 I = release() * (v(xdut.xrect.a3) - {5 * vstart / 6})

* pg through half of store once the carrier has gone, so the run stops at the fall
Bfall fall 0 V = (time > 3.1u) * (0.5 * v(store) - v(pg))

.save v(store) v(pg) v(xdut.gate) v(fall)

* The clamp bench's tolerance: at 1e-4 the operating point failed at ss_cold, and the transient
* one that ngspice fell back on left the limiter dead, so the store rose to 2.7 V.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
option noinit
stop when v(fall) > 0
tran 1n 200u 0 1n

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
