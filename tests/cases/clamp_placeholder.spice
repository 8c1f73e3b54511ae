* placeholder until the block is designed
.subckt rectifier rfin store w1 w2 w3 w4 w5 w6 gnd
Rnone rfin gnd 1meg
.ends rectifier
