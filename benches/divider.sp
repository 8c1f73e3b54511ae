divider: tap ratios from a store held by a source

Vstore store 0 {vdd}
Xdiv store tap_pg tap_lim 0 divider

.control
op
let ratio_lim = v(tap_lim) / v(store)
let ratio_pg = v(tap_pg) / v(store)
let current_na = -i(vstore) * 1e9
echo "ratio_lim = $&ratio_lim"
echo "ratio_pg = $&ratio_pg"
echo "current_na = $&current_na"
.endc

.end
