Storage and rectifier peaks at 0 dBm available into 1 Mohm

.include benches/sources.spice
.include cells/harvester.spice

* cells that the shunt's own configuration does not list; the harvester's supplies them itself
.include cells/lmatch.spice
.include cells/rectifier.spice
.include cells/wells.spice
.include cells/storage.spice
.include cells/divider.spice
.include cells/ota.spice
.include cells/pgood.spice
.include cells/bias.spice

* store at the start of the restart
.param vstart=0

* antenna, 0 dBm available (vpk^2 / 400 ohm = 1 mW)
Xsource rf 0 rfsource vpk=0.6325 freq=953e6 ramp=20n

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}

Rload store 0 1meg
Xdut rf store pg vref ibias 0 harvester

* The cold start begins from zero on every node (uic).
* The restart begins from the operating point with store pinned at vstart, the pumped nodes at
* their share of it as in the RF benches, and the shunt gate at gnd (the limiter at rest), each
* through 1 ohm that lets go over the first nanosecond. Power-good settles high there by itself.
* An .ic on these nodes instead made that operating point fail at ss_cold, and the transient one
* that ngspice falls back on started store near 0.6 V. Without the gate pinned the operating point
* at ss_cold had the gate at 0.93 V, and without the pumped nodes they sat near gnd with RF off,
* which put 1.77 V across the last diode in the first cycles.
.param pin=0
.func release() {pin} * max(0, 1 - time / 1n)
Bpinstore store 0 I = release() * (v(store) - {vstart})
Bpingate xdut.gate 0 I = release() * v(xdut.gate)
Bpina1 xdut.xrect.a1 0 I = release() * (v(xdut.xrect.a1) - {vstart / 6})
Bpinb1 xdut.xrect.b1 0 I = release() * (v(xdut.xrect.b1) - {vstart / 3})
Bpina2 xdut.xrect.a2 0 I = release() * (v(xdut.xrect.a2) - {vstart / 2})
Bpinb2 xdut.xrect.b2 0 I = release() * (v(xdut.xrect.b2) - {2 * vstart / 3})
Bpina3 xdut.xrect.a3 0 I = release() * (v(xdut.xrect.a3) - {5 * vstart / 6})

* shunt current from a replica
* A second shunt cell outside the harvester sees the store and gate voltages of the one inside,
* and the current into its store terminal is read in series. No source sits between the blocks,
* and the reading does not depend on device names, which extraction renumbers. Its capacitive
* part averages out over the 500 ns window that the measurement uses.
Ereplicastore replica_feed 0 store 0 1
Vreplica replica_feed replica_store 0
Ereplicagate replica_gate 0 xdut.gate 0 1
Xreplica replica_store replica_gate 0 shunt

* rectifier terminals, its wells and the replica's current
.save v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2)
+ v(xdut.xrect.a3) v(xdut.w1) v(xdut.w2) v(xdut.w3) v(xdut.w4) v(xdut.w5) v(xdut.w6) v(pg)
+ v(xdut.gate) i(vreplica)

* Trapezoidal steps of 40 ps, half those of the cold start bench, for the rectifier's peaks.
.option method=trap reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
option noinit
set columns = "v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2) v(xdut.xrect.a3) v(xdut.w1) v(xdut.w2) v(xdut.w3) v(xdut.w4) v(xdut.w5) v(xdut.w6) v(pg) v(xdut.gate) ishunt"

* Each run stops every 100 ns from 1 us on to see whether store has held within 0.9% over the
* last 500 ns, and ends there or at its cap. measure/clamp.py judges the same window against 1%.
foreach run 1 2
  let check = 1u
  let held = 0
  if $run = 1
    set runname = cold
    let cap = 12u
    stop when time > $&check
    tran 40p 12u 0 40p uic
  else
    set runname = restart
    let cap = 6u
    alterparam vstart = $vnext
    alterparam pin = 1

    * delete also drops the deck's saves, which reset reads in again
    delete all
    reset
    stop when time > $&check
    tran 40p 6u 0 40p
  end
  while held = 0
    let window = check - 500n
    meas tran low min v(store) from=$&window to=$&check
    meas tran high max v(store) from=$&window to=$&check
    if high - low <= 0.009 * high
      let held = 1
    else
      let check = check + 100n
      if check > cap - 1n
        let held = 2
      else
        delete all
        stop when time > $&check
        resume
      end
    end
  end
  let ishunt = i(vreplica)
  wrdata clamp_{$runname}.txt $columns
  meas tran level avg v(store) from=$&window to=$&check
  let next = 0.95 * level
  set vnext = "$&next"
  echo run $runname ends at $&check s with store at $&level V
  if held = 2
    echo run $runname has not settled by its cap
    break
  end
end
.endc

.end
