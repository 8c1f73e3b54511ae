Limiter at 1 mA of shunt current: a transient from the second operating point

.include benches/sources.spice

* rectifier stand-in as in the loop bench
.param ifeed=1.05m rfeed=41.7k
Ifeed 0 store dc {ifeed}
Rfeed store 0 {rfeed}
Xstore store 0 storage

* limiter, divider, bias and power-good wired as in the top level
Xdiv store tap_pg tap_lim 0 divider
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}
Xbias store ibias nb_ota nb_pg 0 bias
Xota store tap_lim vref gate nb_ota 0 ota
Xshunt store gate 0 shunt
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

* Each run starts from the operating point with store and the shunt gate pinned through 1 ohm,
* which lets go over the first 10 ns. Power-good is guided to its released state. The first run
* starts from the state that the loop bench once found at 1 mA and ss_cold (store 1.109 V, the
* shunt carrying the feed). The second starts from the one that it found at 30 uA, 62 Mohm and
* ss_cold (store 0.94 V), where the pair has no headroom.
.param vsecond=1.109 gsecond=0.83
Bpinstore store 0 I = max(0, 1 - time / 10n) * (v(store) - {vsecond})
Bpingate gate 0 I = max(0, 1 - time / 10n) * (v(gate) - {gsecond})
.nodeset v(pg)={vsecond} v(pg_n)=0

.save v(store) v(gate) v(pg_n) @n.xshunt.xm1.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
foreach run 1 2
  if $run = 1
    set runname = second
  else
    set runname = deadzone
    alterparam ifeed = 31u
    alterparam rfeed = 62meg
    alterparam vsecond = 0.94
    alterparam gsecond = 0.5
    reset
  end
  tran 20n 60u 0 20n
  let ishunt = @n.xshunt.xm1.nsg13_lv_nmos[ids]
  wrdata limstate_{$runname}.txt v(store) v(gate) v(pg_n) ishunt
  meas tran start_store find v(store) at=0
  meas tran start_shunt find ishunt at=0
  meas tran low_store min v(store)
  meas tran end_store avg v(store) from=59u to=60u
  meas tran end_shunt avg ishunt from=59u to=60u
  let start_shunt_ua = start_shunt * 1e6
  let end_shunt_ua = end_shunt * 1e6
  echo {$runname}_start_store_v = $&start_store
  echo {$runname}_start_shunt_ua = $&start_shunt_ua
  echo {$runname}_store_min_v = $&low_store
  echo {$runname}_end_store_v = $&end_store
  echo {$runname}_end_shunt_ua = $&end_shunt_ua
end
.endc

.end
