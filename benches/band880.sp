band880: -10 dBm available at 880 MHz into 20 kohm, same match

.include benches/sources.spice

* vpk^2/(8*50 ohm) = 100 uW
.param vpk=0.2 vstart=0.4

Xsource rf 0 rfsource vpk={vpk} freq=880e6 ramp=20n
Xmatch rf match 0 lmatch
Xrect match store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells
Xstore store 0 storage
Rload store 0 20k

.ic v(store)={vstart} v(xrect.b1)={vstart/3} v(xrect.b2)={2*vstart/3}
+ v(xrect.a1)={vstart/6} v(xrect.a2)={vstart/2} v(xrect.a3)={5*vstart/6}

.control
set wr_singlescale
set wr_vecnames

* final level of the store from three equally spaced points of a short run
tran 20p 1.5u 0 20p
meas tran early avg v(store) from=0.4u to=0.5u
meas tran middle avg v(store) from=0.9u to=1u
meas tran late avg v(store) from=1.4u to=1.5u
let bend = early + late - 2 * middle
let settled = late
if abs(bend) > 1e-4
  let settled = (early * late - middle * middle) / bend
end
if settled < 0.5 * late | settled > 2 * late
  let settled = late
end
echo start store $&settled
alterparam vstart = $&settled
destroy all

reset
tran 20p 4u 0 20p
wrdata band880.txt v(rf) i(v.xsource.vport) v(xsource.emf) v(store)
.endc

.end
