Limiter at 1 mA of shunt current: its operating points, and a transient from each start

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
Xota store tap_lim vref gate nb_ota 0 0 ota
Xshunt store gate 0 shunt
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

* Three starts: the clamp (store 1.24 V, hold off), the dead pair with the hold on (store 0.47 V,
* h 0.37 V, the state that the loop bench's operating point fell into at 1 uA and ss_cold) and
* the dead pair with the shunt on (store 0.94 V, gate 0.5 V). Each operating point is searched
* from its start as a nodeset, and each transient starts there with store, gate and h pinned
* through 1 ohm, which lets go over the first 10 ns.
.param vstart=1.24 gstart=0.8 hstart=0 pinscale=1
.nodeset v(store)={vstart} v(gate)={gstart} v(xota.h)={hstart} v(xota.ncc)={gstart}
Bpinstore store 0 I = {pinscale} * max(0, 1 - time / 10n) * (v(store) - {vstart})
Bpingate gate 0 I = {pinscale} * max(0, 1 - time / 10n) * (v(gate) - {gstart})
Bpinhold xota.h 0 I = {pinscale} * max(0, 1 - time / 10n) * (v(xota.h) - {hstart})

* 1 Tohm from every node to gnd, as in the loop bench: h has no other path at DC while the pair
* is dead.
.option rshunt=1e12

.save v(store) v(gate) v(xota.h) @n.xshunt.xm1.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
option noinit
foreach run 1 2 3
  if $run = 1
    set runname = clamp
  end
  if $run = 2
    set runname = holdon
    alterparam vstart = 0.47
    alterparam gstart = 0.36
    alterparam hstart = 0.37
  end
  if $run = 3
    set runname = shunton
    alterparam vstart = 0.94
    alterparam gstart = 0.5
    alterparam hstart = 0
  end

  * operating point searched from the start, with the pins released
  alterparam pinscale = 0
  reset
  op
  let op_store = v(store)
  let op_shunt_ua = @n.xshunt.xm1.nsg13_lv_nmos[ids] * 1e6
  echo {$runname}_op_store_v = $&op_store
  echo {$runname}_op_shunt_ua = $&op_shunt_ua

  alterparam pinscale = 1
  reset
  tran 20n 60u 0 20n
  let ishunt = @n.xshunt.xm1.nsg13_lv_nmos[ids]
  wrdata limstate_{$runname}.txt v(store) v(gate) v(xota.h) ishunt
  meas tran start_store find v(store) at=0
  meas tran low_store min v(store)
  meas tran end_store avg v(store) from=59u to=60u
  meas tran end_shunt avg ishunt from=59u to=60u
  let end_shunt_ua = end_shunt * 1e6
  echo {$runname}_start_store_v = $&start_store
  echo {$runname}_store_min_v = $&low_store
  echo {$runname}_end_store_v = $&end_store
  echo {$runname}_end_shunt_ua = $&end_shunt_ua
end
.endc

.end
