* placeholder until the block is designed
.subckt pgood store inp inn nb pg pg_n gnd
Rpg pg gnd 1meg
Rpgn pg_n store 1meg
.ends pgood
