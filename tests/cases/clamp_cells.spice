* two-device rectifier for the clamp measurement tests
.subckt rectifier rfin store gnd
XD1 n1 n1 rfin rfin sg13_lv_pmos w=1u l=1u
XD2 store store n1 n1 sg13_lv_pmos w=1u l=1u
XC1 n1 gnd cap_cmim w=10u l=10u
.ends rectifier
