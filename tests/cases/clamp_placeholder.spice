* placeholder until the block is designed
.subckt rectifier rfin store gnd
Rnone rfin gnd 1meg
.ends rectifier
