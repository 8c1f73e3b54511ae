load200k: -12 dBm delivered at 953 MHz into 200 kohm, whole harvester

.include benches/sources.spice
.include cells/harvester.spice

.param vpk=0.171 vstart=1.225 gstart=0.35

Xsource rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Xchip rf store pg vref ibias 0 harvester
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}
Rload store 0 200k

* Each run starts from the operating point with store pinned at vstart, the pumped nodes at their
* share of it and the shunt gate at gstart, each through 1 ohm that lets go over the first
* nanosecond. The first run starts the gate at 0.35 V, near its level at the clamp, and each later
* one where the run before left it (gate_node below). With the gate at gnd in every run, the store sat at
* the clamp in each settled run with the limiter rising from rest, still drifting 0.16 to 0.25%
* per microsecond at 12 us, and five settled runs took longer than signoff's 30 minutes at tt
* and ss_cold. With .ic on these nodes the operating point failed at ss_cold, and the
* transient one that ngspice falls back on started store near 0.6 V. With the gate left free the
* operating point near 1.2 V put the shunt on, and store fell to about 0.74 V at tt.
.func release() max(0, 1 - time / 1n)
Bpinstore store 0 I = release() * (v(store) - {vstart})
Bpingate xchip.gate 0 I = release() * (v(xchip.gate) - {gstart})
Bpina1 xchip.xrect.a1 0 I = release() * (v(xchip.xrect.a1) - {vstart / 6})
Bpinb1 xchip.xrect.b1 0 I = release() * (v(xchip.xrect.b1) - {vstart / 3})
Bpina2 xchip.xrect.a2 0 I = release() * (v(xchip.xrect.a2) - {vstart / 2})
Bpinb2 xchip.xrect.b2 0 I = release() * (v(xchip.xrect.b2) - {2 * vstart / 3})
Bpina3 xchip.xrect.a3 0 I = release() * (v(xchip.xrect.a3) - {5 * vstart / 6})

* Trapezoidal steps: the figure is the store's level, and gear at 20 ps took 13 minutes for one
* 8 us run of the whole harvester.
.option method=trap reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
set target = 6.30957e-5
set amplitude = 0.171
set start = 1.225

* The search starts where it ends at tt (0.171 V, 1.225 V), its short runs last 1 us and stop
* within 0.05 dB, and settled runs last 4 us on steps of up to 40 ps. This keeps the bench under
* 20 minutes with every block extracted, where a microsecond of simulated time takes about two
* minutes at ss_cold beside seven other runs; with 1.5 us short runs to 0.03 dB and 12 us settled
* runs it had passed 25 minutes. The gate is carried from run to run, so the limiter starts near
* its level and the store drifts by well under the 0.1% per us that a settled run allows. A run
* starts no higher than 1.25 V.
set ceiling = 1.25
set settle_us = 4
set coarse = 1
set gate_node = xchip.gate
set gate_start = 0.35
set short_runs = 1
set search_db = 0.05
.endc

.include benches/delivered.spice

.control
if $settled = 1
  wrdata load200k.txt v(rf) i(v.xsource.vport) v(store)
end
.endc

.end
