Rectifier output resistance near the clamp level, at -10 dBm and 0 dBm available

.include benches/sources.spice

.param vpk=0.2 vhold=1.2

Xsource rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Xmatch rf rfin 0 lmatch
Xrect rfin store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells

* store held at two levels either side of the clamp, the two loads
Vhold store 0 {vhold}

* Pumped nodes start at their share of the output.
.ic v(xrect.b1)={vhold/3} v(xrect.b2)={2*vhold/3}
+ v(xrect.a1)={vhold/6} v(xrect.a2)={vhold/2} v(xrect.a3)={5*vhold/6}

.option method=trap reltol=1e-3
.save i(vhold)

.control

* Current into the store over 200 whole carrier cycles at the end, and over the 200 before,
* which must agree within 1% or 20 nA or the point has not settled.
let cycles = 200 / 953e6
let stop = 1.6u
let first = stop - 2 * cycles
let middle = stop - cycles
let failed = 0

* Each run's vectors go with its plot, so the currents are kept in a list.
set currents = ( )
foreach amplitude 0.2 0.6325
  foreach level 1.2 1.3
    alterparam vpk = $amplitude
    alterparam vhold = $level
    reset
    tran 40p 1.6u 0 40p
    meas tran early avg i(vhold) from=$&first to=$&middle
    meas tran late avg i(vhold) from=$&middle to=$&stop
    if abs(early - late) > 0.01 * abs(late) + 20n
      echo unsettled at vpk $amplitude and store $level: $&early A against $&late A
      let failed = 1
    end
    set currents = ( $currents "$&late" )
    destroy all
  end
end

if failed = 0
  let iweak_ua = $currents[1] * 1e6
  let istrong_ua = $currents[3] * 1e6
  let rweak_kohm = 0.1 / ($currents[1] - $currents[2]) / 1e3
  let rstrong_kohm = 0.1 / ($currents[3] - $currents[4]) / 1e3
  echo iout_m10dbm_ua = $&iweak_ua
  echo iout_0dbm_ua = $&istrong_ua
  echo rout_m10dbm_kohm = $&rweak_kohm
  echo rout_0dbm_kohm = $&rstrong_kohm
end
.endc

.end
