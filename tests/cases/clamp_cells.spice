* two-diode rectifier with switched wells for the clamp measurement tests
.subckt rectifier rfin store w1 w2 w3 w4 w5 w6 gnd
XD1 n1 n1 rfin w1 sg13_lv_pmos w=1u l=1u
XD2 store store n1 w2 sg13_lv_pmos w=1u l=1u
XS1 w1 n1 rfin w1 sg13_lv_pmos w=0.5u l=0.13u
XS2 w1 rfin n1 w1 sg13_lv_pmos w=0.5u l=0.13u
XC1 n1 gnd cap_cmim w=10u l=10u
.ends rectifier
