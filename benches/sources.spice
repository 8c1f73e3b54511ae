* Bench sources shared by the decks

* Antenna: a carrier behind 50 ohm with linear envelope ramps at delay and at stop.
* vpk is the open-circuit peak, so the available power is vpk^2/(8*50).
* Vport measures the current into the port (i(v.xNAME.vport)).
.subckt rfsource port gnd vpk=0.2 freq=953e6 ramp=20n delay=0 stop=1
Bemf emf gnd V = {vpk} * min(1, min(max(0, time - {delay}), max(0, {stop} - time)) / {ramp})
+ * sin(2 * pi * {freq} * (time - {delay}))
Rsource emf out 50
Vport out port 0
.ends rfsource

* Reference current, drawn from store into the bias mirror.
* Its compliance takes it to zero as store approaches the mirror's input.
.subckt refbias store ibias i0=100n
Bref store ibias I = {i0} * (1 - exp(-max(v(store, ibias), 0) / 0.05))
.ends refbias
