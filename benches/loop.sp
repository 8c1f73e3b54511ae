Limiter loop gain at 1 uA, 30 uA and 1 mA of shunt current

.include benches/sources.spice

* rectifier stand-in: a DC feed with its 50 kohm output resistance
Ifeed 0 store dc 100u
Rfeed store 0 50k
Xstore store 0 storage

* loop break at the divider top, injected in series
Vinject top store dc 0 ac 1
Xdiv top tap_pg tap_lim 0 divider

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}
Xbias store ibias nb_ota nb_pg 0 bias

* limiter, shunt current read in series
Xota store tap_lim vref gate nb_ota pg_n 0 ota
Vshunt store drain 0
Xshunt drain gate 0 shunt

* power-good, started in its released state so that hold is off
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

* The store is guided to the clamp level as well. Without it the operating point at 1 mA and
* ss_cold lands on a second solution, store at 1.109 V with the shunt on (doc/notes/limiter.md).
.nodeset v(pg)=1.25 v(pg_n)=0 v(store)=1.25

.control
set wr_singlescale
set wr_vecnames
option noinit

* Each point sets the feed in three steps from the shunt current that the
* operating point reports, then sweeps the loop.
foreach point 1u 30u 1m
  let target = $point
  let feed = target + 1.25 / 50e3 + 1e-6
  let count = 0
  while count < 3
    alter ifeed dc = feed
    op
    let feed = feed + target - i(vshunt)
    let count = count + 1
  end
  alter ifeed dc = feed
  op
  let shunt_dc = i(vshunt)
  let store_dc = v(store)
  let hold_dc = v(pg_n)
  set shunt_value = "$&shunt_dc"
  set store_value = "$&store_dc"
  set hold_value = "$&hold_dc"
  ac dec 40 1 100meg
  let gain = -v(store) / v(top)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  let shunt = 0 * real(frequency) + $shunt_value
  let level = 0 * real(frequency) + $store_value
  let hold = 0 * real(frequency) + $hold_value
  wrdata loop_{$point}.txt gain_re gain_im shunt level hold
end
.endc

.end
