Storage and rectifier peaks at 0 dBm available into 1 Mohm

.include benches/sources.spice
.include cells/harvester.spice

* storage and power-good at the start of a run, from zero for the cold start
.param vstart=0 pgstart=0

* antenna, 0 dBm available (vpk^2 / 400 ohm = 1 mW)
Xsource rf 0 rfsource vpk=0.6325 freq=953e6 ramp=20n

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}

Rload store 0 1meg
Xdut rf store pg vref ibias 0 harvester

* The cold start runs first, from zero on every node, and its final level sets the start of
* the second run. pg is held there too, released above 1 V and low below, because the latch
* can otherwise settle metastable.
.ic v(store)={vstart} v(pg)={pgstart} v(xdut.pg_n)=0

* rectifier terminals: the ports here, every inner net as v(xdut.xrect.NODE)
.save v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2) v(xdut.xrect.a3) v(pg)

.control
set wr_singlescale
set wr_vecnames
option noinit

* cold start from an empty storage node with power-good low
tran 20p 4u 0 20p uic
meas tran early avg v(store) from=2.4u to=2.5u
meas tran middle avg v(store) from=3.15u to=3.25u
meas tran late avg v(store) from=3.9u to=4u
wrdata clamp_cold.txt v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2) v(xdut.xrect.a3) v(pg)

* The store is still rising here, so its final level is the exponential through three
* equally spaced levels. The restart goes 3% below that, with the limiter at rest.
let ratio = (late - middle) / (middle - early + 1e-12)
let vfinal = late
if ratio gt 0 and ratio lt 0.9
  let vfinal = late + (late - middle) * ratio / (1 - ratio)
end
let vnext = 0.97 * vfinal
let pgnext = (vnext gt 1.0) * vnext
alterparam vstart = $&vnext
alterparam pgstart = $&pgnext
reset
tran 20p 3u 0 20p
wrdata clamp_start.txt v(store) v(xdut.rfin) v(xdut.xrect.a1) v(xdut.xrect.b1) v(xdut.xrect.a2) v(xdut.xrect.b2) v(xdut.xrect.a3) v(pg)
.endc

.end
