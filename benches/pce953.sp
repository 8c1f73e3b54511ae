pce953: -10 dBm delivered at 953 MHz into 20 kohm

.include benches/sources.spice

* cells that the rectifier's own configuration does not list; the harvester's supplies them itself
.include cells/lmatch.spice
.include cells/wells.spice
.include cells/storage.spice

.param vpk=0.21 vstart=0.5

Xsource rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Xmatch rf match 0 lmatch
Vin match rfin 0
Xrect rfin store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells
Xstore store 0 storage
Rload store 0 20k

* Pumped nodes start at their share of the output, so only the output's own time constant is left.
.ic v(store)={vstart} v(xrect.b1)={vstart/3} v(xrect.b2)={2*vstart/3}
+ v(xrect.a1)={vstart/6} v(xrect.a2)={vstart/2} v(xrect.a3)={5*vstart/6}

.control
set wr_singlescale
set wr_vecnames
set target = 1e-4
set amplitude = 0.21
set start = 0.5
set ceiling = 2
set settle_us = 4
set coarse = 0
.endc

.include benches/delivered.spice

.control
if $settled = 1
  wrdata pce953.txt v(rf) i(v.xsource.vport) v(rfin) i(vin) v(store) v(xrect.a1) v(xrect.b1) v(xrect.a2) v(xrect.b2) v(xrect.a3) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6)
end
.endc

.end
