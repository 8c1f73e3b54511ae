* placeholder until the block is designed
.subckt ota store inp inn out nb hold gnd
Rout out gnd 1meg
.ends ota
