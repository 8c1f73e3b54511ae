* placeholder until the block is designed
.subckt shunt store gate gnd
XM1 store gate gnd gnd sg13_lv_nmos w=10u l=0.13u
.ends shunt
