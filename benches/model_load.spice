* The whole harvester into a resistor, for the model comparison and the sweeps' cross-checks.
* The deck sets vpk, frequency, load, vstart and gstart ahead of this include.
* The store starts pinned at vstart, the pumped nodes at their share and the shunt's gate at gstart
* (near where the limiter regulates, or where the last run left it; 0 V, at rest, in the sweeps'
* checks), each through 1 ohm that lets go over the first nanosecond, as in load200k.

Xsource rf 0 rfsource vpk={vpk} freq={frequency} ramp=20n
Xchip rf store pg vref ibias 0 harvester
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}
Rload store 0 {load}

.func release() max(0, 1 - time / 1n)
Bpinstore store 0 I = release() * (v(store) - {vstart})
Bpingate xchip.gate 0 I = release() * (v(xchip.gate) - {gstart})
Bpina1 xchip.xrect.a1 0 I = release() * (v(xchip.xrect.a1) - {vstart / 6})
Bpinb1 xchip.xrect.b1 0 I = release() * (v(xchip.xrect.b1) - {vstart / 3})
Bpina2 xchip.xrect.a2 0 I = release() * (v(xchip.xrect.a2) - {vstart / 2})
Bpinb2 xchip.xrect.b2 0 I = release() * (v(xchip.xrect.b2) - {2 * vstart / 3})
Bpina3 xchip.xrect.a3 0 I = release() * (v(xchip.xrect.a3) - {5 * vstart / 6})

.option method=trap reltol=1e-3
.save v(rf) i(v.xsource.vport) v(store) v(xchip.gate)
