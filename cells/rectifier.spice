* placeholder until the block is designed
.subckt rectifier rfin store gnd
Rnone rfin gnd 1meg
Rnone2 store gnd 1g
.ends rectifier
