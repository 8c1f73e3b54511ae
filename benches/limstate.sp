Limiter at 1 mA of shunt current: a transient from the second operating point

.include benches/sources.spice

* rectifier stand-in as in the loop bench, about 1 mA of shunt current at the clamp
Ifeed 0 store dc 1.05m
Rfeed store 0 41.7k
Xstore store 0 storage

* limiter, divider, bias and power-good wired as in the top level
Xdiv store tap_pg tap_lim 0 divider
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}
Xbias store ibias nb_ota nb_pg 0 bias
Xota store tap_lim vref gate nb_ota pg_n 0 ota
Xshunt store gate 0 shunt
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

* The run starts from the operating point with store at 1.109 V and the shunt gate high enough
* for the whole feed, the state that the loop bench once found at ss_cold. Both are pinned
* through 1 ohm, which lets go over the first 10 ns. Power-good is guided to its released state.
.param vsecond=1.109 gsecond=0.83
Bpinstore store 0 I = max(0, 1 - time / 10n) * (v(store) - {vsecond})
Bpingate gate 0 I = max(0, 1 - time / 10n) * (v(gate) - {gsecond})
.nodeset v(pg)={vsecond} v(pg_n)=0

.save v(store) v(gate) v(pg_n) @n.xshunt.xm1.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 20n
let ishunt = @n.xshunt.xm1.nsg13_lv_nmos[ids]
wrdata limstate.txt v(store) v(gate) v(pg_n) ishunt
meas tran start_store find v(store) at=0
meas tran start_shunt find ishunt at=0
meas tran low_store min v(store)
meas tran end_store avg v(store) from=59u to=60u
meas tran end_shunt avg ishunt from=59u to=60u
let start_shunt_ma = start_shunt * 1e3
let end_shunt_ma = end_shunt * 1e3
echo start_store_v = $&start_store
echo start_shunt_ma = $&start_shunt_ma
echo store_min_v = $&low_store
echo end_store_v = $&end_store
echo end_shunt_ma = $&end_shunt_ma
.endc

.end
