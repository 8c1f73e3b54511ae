Storage and rectifier peaks at 0 dBm available into 1 Mohm

.include benches/sources.spice
.include cells/harvester.spice

* storage start of the first run, about 5% below the clamp level, power-good released
.param vstart=1.21 pgstart=1.21

* antenna, 0 dBm available (vpk^2 / 400 ohm = 1 mW)
Xsource rf 0 rfsource vpk=0.6325 freq=953e6 ramp=20n

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}

Rload store 0 1meg
Xdut rf store pg vref ibias 0 harvester

* The first run starts with the limiter at rest and power-good released. Its operating
* point holds pg as well, because the latch can otherwise settle metastable. The second
* run starts from zero on every node, so these are set to 0 V there.
.ic v(store)={vstart} v(pg)={pgstart} v(xdut.pg_n)=0

* rectifier terminals: the ports here, every inner net as v(xdut.xrect.NODE)
.save v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2) v(xdut.xrect.a3) v(pg)

.control
set wr_singlescale
set wr_vecnames
option noinit

* run one, from 5% below the clamp level
tran 20p 3u 0 20p
wrdata clamp_start.txt v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2) v(xdut.xrect.a3) v(pg)

* run two, cold start from an empty storage node with power-good low
alterparam vstart=0
alterparam pgstart=0
reset
tran 20p 4u 0 20p uic
wrdata clamp_cold.txt v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2) v(xdut.xrect.a3) v(pg)
.endc

.end
