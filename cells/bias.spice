* placeholder until the block is designed
.subckt bias store ibias nb_ota nb_pg gnd
Rb ibias gnd 1meg
.ends bias
