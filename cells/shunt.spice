* Limiter shunt

.subckt shunt store gate gnd

* Minimum length has the highest threshold (halo) and so the least off current, 0.3 nA at tt
* and 22 nA at ff_hot with the gate at gnd. 12 um passes 1 mA with 0.85 V of gate at ss_cold.
* Six 2 um fingers for the drawn device in its substrate-tie ring.
XM1 store gate gnd gnd sg13_lv_nmos w=12u l=0.13u ng=6

.ends shunt
