* rectifier with a port that the clamp bench does not probe
.subckt rectifier rfin store w1 w2 w3 w4 w5 w6 w7 gnd
XD1 n1 n1 rfin w7 sg13_lv_pmos w=1u l=1u
XD2 store store n1 w2 sg13_lv_pmos w=1u l=1u
.ends rectifier
