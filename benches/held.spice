* Whole harvester with its store held by a source, for the datasheet sweeps
* The deck sets .param vpk, frequency and level ahead of this include.

Xsource rf 0 rfsource vpk={vpk} freq={frequency} ramp=20n
Xchip rf store pg vref ibias 0 harvester
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}
Vhold store 0 {level}

* Pumped nodes start at their share of the held level, so only the coupling capacitors' own
* settling is left.
.ic v(xchip.xrect.b1)={level/3} v(xchip.xrect.b2)={2*level/3}
+ v(xchip.xrect.a1)={level/6} v(xchip.xrect.a2)={level/2} v(xchip.xrect.a3)={5*level/6}

.option method=trap reltol=1e-3
.save v(rf) i(v.xsource.vport) i(vhold)
