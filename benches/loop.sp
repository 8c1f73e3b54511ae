Limiter loop gain at 1 uA, 30 uA and 1 mA of shunt current

.include benches/sources.spice

* cells that the OTA's own configuration does not list; the harvester's supplies them itself
.include cells/storage.spice
.include cells/divider.spice
.include cells/bias.spice
.include cells/shunt.spice
.include cells/pgood.spice

* rectifier stand-in: a DC feed with the rectifier's output resistance near the clamp
* The two ends come from the rout bench at every corner: 134.8 kohm at 0 dBm and ss_cold, and
* 141.4 kohm at -10 dBm and ff_hot.
.param rfeed=134.8k
Ifeed 0 store dc 100u
Rfeed store 0 {rfeed}
Xstore store 0 storage

* loop break at the divider top, injected in series
Vinject top store dc 0 ac 1
Xdiv top tap_pg tap_lim 0 divider

* reference and bias
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xref store ibias refbias i0={ibias}
Xbias store ibias nb_ota nb_pg 0 bias

* limiter, with its start-up hold live, shunt current read in series
Xota store tap_lim vref gate nb_ota 0 0 ota
Vshunt store drain 0
Xshunt drain gate 0 shunt

* power-good, as a load on the divider and the bias
Xpg store tap_pg vref nb_pg pg pg_n 0 pgood

* The store is guided to the clamp level, the gate near its level for each current and the
* power-good latch to its released state. Without them the operating point lands on a second
* solution at ss_cold, store at 0.94 V with the shunt on at 30 uA and 62 Mohm, where the pair
* has little headroom (doc/notes/limiter.md).
.param gateguess=0.5
.nodeset v(pg)=1.24 v(pg_n)=0 v(store)=1.24 v(gate)={gateguess} v(xota.ncc)={gateguess} v(xota.h)=0 v(xota.cs)=1.0 v(xota.d1)=0.3 v(xpg.a)=0.75 v(xpg.b)=1.24 v(xpg.c)=0.43 v(xpg.n)=0

* 1 Tohm from every node to gnd. Without it the operating point at ss_cold failed at one of the
* six points, since a few nodes of power-good's slope kick carry no current at rest.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option noinit

* Each point sets the feed from the shunt current that the operating point reports until it is
* within 1% of the target, in at most twelve steps, then sweeps the loop from that same operating
* point. Every operating point starts afresh from the nodeset. At ss_cold a step now and then
* lands on the dead-pair state (store near 0.47 V with the hold on), which the next step leaves.
foreach side 1 2
if $side = 1
  set resistance = 134.8k
  set rname = rlow
else
  set resistance = 141.4k
  set rname = rhigh
end
alterparam rfeed = $resistance
reset
foreach point 1u 30u 1m
  * The gate's guess at 1 uA is 0.35 V: from 0.3 V the operating point at ss_cold with every
  * block extracted landed on the dead-pair state twelve times out of twelve steps.
  let guess = 0.35 + 0.2 * ($point gt 2u) + 0.25 * ($point gt 100u)
  set guess_value = "$&guess"
  alterparam gateguess = $guess_value
  let target = $point
  let feed = target + 1.24 / $resistance + 1e-6
  set feed_value = "$&feed"
  let count = 0
  let found = 0
  while found = 0
    reset
    alter ifeed dc = $feed_value
    op
    let error = abs(i(vshunt) - target)
    if error < 0.01 * target
      let found = 1
    else
      let count = count + 1
      if count > 11
        let found = 2
      else
        let feed = $feed_value + $point - i(vshunt)
        set feed_value = "$&feed"
      end
    end
  end
  let shunt_dc = i(vshunt)
  let store_dc = v(store)
  let hold_dc = v(xota.h)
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
  wrdata loop_{$rname}_{$point}.txt gain_re gain_im shunt level hold
end
end
.endc

.end
