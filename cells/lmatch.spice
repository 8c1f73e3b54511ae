* placeholder until the block is designed
.subckt lmatch rf rfin gnd
L1 rf n1 65n
R1 n1 rfin 7.8
.ends lmatch
