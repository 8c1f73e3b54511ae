Limiter block: static clamp curve and turn-on with a stand-in for the rectifier

.include benches/sources.spice

* rectifier stand-in, a current source with 50 kohm in parallel
* 45 uA stands for a -10 dBm start, 330 uA for 0 dBm (1.5 V/us into 200 pF at 1.19 V), about
* three times the 0 dBm current of the rectifier near the clamp.
.param ifeed=0 vstart=0 pgstart=0
Ifeed 0 feed dc {ifeed}
Rfeed feed 0 50k

* Store from the stand-in, or from a slow ramp behind 10 ohm for the static curve.
* Only one of the two is joined in a run: the other sits behind 1 Gohm.
.param rfeedjoin=1 rrampjoin=1e9
Rfeedjoin feed store {rfeedjoin}
Vramp ramp 0 pwl(0 {vstart} 20u {vstart} 320u 1.32)
Rrampjoin ramp store {rrampjoin}
Rload store 0 1meg

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}

* housekeeping and limiter, wired as in the top level
Xstore store 0 storage
Xdiv store tap_pg tap_lim 0 divider
Xbias store ibias nb_ota nb_pg 0 bias
Xota store tap_lim vref gate nb_ota 0 0 ota
Xshunt store gate 0 shunt
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

.ic v(store)={vstart} v(pg)={pgstart} v(pg_n)={vstart - pgstart}

* shunt current from the device's own channel current, so no source sits between the blocks
.save v(store) v(gate) v(pg) @n.xshunt.xm1.nsg13_lv_nmos[ids]
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option noinit

* static curve, store ramped from 1.15 to 1.32 V at 0.57 mV/us with power-good released
alterparam rfeedjoin = 1e9
alterparam rrampjoin = 10
alterparam vstart = 1.15
alterparam pgstart = 1.15
reset
tran 100n 320u 0 100n uic
let ishunt = @n.xshunt.xm1.nsg13_lv_nmos[ids]
let onset = 0
let level_100u = 0
let level_1m = 0
meas tran onset find v(store) when ishunt=100n rise=1 from=20u
meas tran level_100u find v(store) when ishunt=100u rise=1 from=20u
meas tran level_1m find v(store) when ishunt=1m rise=1 from=20u
if onset > 0 & level_100u > 0 & level_1m > 0
  echo onset_v = $&onset
  echo clamp_100u_v = $&level_100u
  echo clamp_1m_v = $&level_1m
end
destroy all

* -10 dBm start from an empty store, shunt current while store is below 1.1 V
alterparam rfeedjoin = 1
alterparam rrampjoin = 1e9
alterparam ifeed = 45u
alterparam vstart = 0
alterparam pgstart = 0
reset
tran 1n 14u 0 1n uic
let ishunt = @n.xshunt.xm1.nsg13_lv_nmos[ids]
let below = 0
meas tran below when v(store)=1.1 rise=1
if below > 0
  meas tran weak_max max ishunt from=0 to=$&below
  let weak_max_na = weak_max * 1e9
  echo ishunt_weak_max_na = $&weak_max_na
end
destroy all

* 0 dBm start from an empty store and power-good low, then a restart at 0.95 of the level
* that it settles to, with the limiter at rest
let level = 0
alterparam ifeed = 330u
reset
tran 1n 6u 0 1n uic
meas tran cold_peak max v(store)
meas tran level avg v(store) from=5u to=6u
if level > 0
  echo vstore_cold_max_v = $&cold_peak
  echo vstore_cold_end_v = $&level
  let restart = 0.95 * level
  set restart_value = "$&restart"
  destroy all
  alterparam vstart = $restart_value
  alterparam pgstart = $restart_value
  reset
  tran 1n 4u 0 1n

  * The restart counts only if it began where it was set, with the shunt gate low.
  let restart_store = v(store)[0]
  let restart_gate = v(gate)[0]
  if abs(restart_store - $restart_value) < 0.005 & restart_gate < 0.1
    meas tran restart_peak max v(store)
    meas tran restart_end avg @n.xshunt.xm1.nsg13_lv_nmos[ids] from=3u to=4u
    let restart_end_ua = restart_end * 1e6
    echo vstore_restart_max_v = $&restart_peak
    echo shunt_end_ua = $&restart_end_ua
  else
    echo restart began at $&restart_store V with the gate at $&restart_gate V
  end
end

.endc

.end
