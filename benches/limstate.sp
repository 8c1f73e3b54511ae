Limiter at 1 mA of shunt current: the operating point without guidance, and a transient from it

.include benches/sources.spice

* rectifier stand-in as in the loop bench, sized for about 1 mA of shunt current at the clamp
* and 50 kohm in parallel
Ifeed 0 store pwl(0 1.05m 2u 1.05m 2.01u 1.071m 3u 1.071m 3.01u 1.05m)
Rfeed store 0 50k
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

* Power-good is guided to its released state, as in the loop bench, but store is not.
.nodeset v(pg)=1.2 v(pg_n)=0

.save v(store) v(gate) v(tap_lim) v(pg_n) @n.xshunt.xm1.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
op
let op_store = v(store)
let op_gate = v(gate)
let op_shunt = @n.xshunt.xm1.nsg13_lv_nmos[ids] * 1e3
echo op_store_v = $&op_store
echo op_gate_v = $&op_gate
echo op_shunt_ma = $&op_shunt

* The transient starts from that operating point. The feed steps up by 2% for 1 us at 2 us,
* so that a state that cannot hold is shown to leave.
tran 10n 20u 0 10n
let ishunt = @n.xshunt.xm1.nsg13_lv_nmos[ids]
wrdata limstate.txt v(store) v(gate) v(tap_lim) v(pg_n) ishunt
meas tran hold_store avg v(store) from=1u to=2u
meas tran end_store avg v(store) from=19u to=20u
meas tran end_shunt avg ishunt from=19u to=20u
let end_shunt_ma = end_shunt * 1e3
echo tran_2us_store_v = $&hold_store
echo tran_end_store_v = $&end_store
echo tran_end_shunt_ma = $&end_shunt_ma
.endc

.end
