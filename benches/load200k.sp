load200k: -12 dBm delivered at 953 MHz into 200 kohm, whole harvester

.include benches/sources.spice
.include cells/harvester.spice

.param vpk=0.16 vstart=1.2

Xsource rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Xchip rf store pg vref ibias 0 harvester
Vref vref 0 {vref}
Xref store ibias refbias i0={ibias}
Rload store 0 200k

.ic v(store)={vstart} v(xchip.xrect.b1)={vstart/3} v(xchip.xrect.b2)={2*vstart/3}
+ v(xchip.xrect.a1)={vstart/6} v(xchip.xrect.a2)={vstart/2} v(xchip.xrect.a3)={5*vstart/6}

.control
set wr_singlescale
set wr_vecnames
set target = 6.30957e-5
set amplitude = 0.16
set start = 1.2

* A start above the limiter's onset turns the shunt fully on, and the store then falls far
* below its level before the loop recovers, so no run starts above 1.23 V. From there the store
* needs more than 4 us to reach the clamp, so the settled runs last 8 us.
set ceiling = 1.23
set settle_us = 8
.endc

.include benches/delivered.spice

.control
if $settled = 1
  wrdata load200k.txt v(rf) i(v.xsource.vport) v(store)
end
.endc

.end
