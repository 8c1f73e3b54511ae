* 200 pF on-chip storage

.subckt storage store gnd
* 40 units of 57.74 um square, 5 pF each, drawn in five rows of eight (layout/storage.py)
XC1 store gnd cap_cmim w=57.74u l=57.74u
XC2 store gnd cap_cmim w=57.74u l=57.74u
XC3 store gnd cap_cmim w=57.74u l=57.74u
XC4 store gnd cap_cmim w=57.74u l=57.74u
XC5 store gnd cap_cmim w=57.74u l=57.74u
XC6 store gnd cap_cmim w=57.74u l=57.74u
XC7 store gnd cap_cmim w=57.74u l=57.74u
XC8 store gnd cap_cmim w=57.74u l=57.74u
XC9 store gnd cap_cmim w=57.74u l=57.74u
XC10 store gnd cap_cmim w=57.74u l=57.74u
XC11 store gnd cap_cmim w=57.74u l=57.74u
XC12 store gnd cap_cmim w=57.74u l=57.74u
XC13 store gnd cap_cmim w=57.74u l=57.74u
XC14 store gnd cap_cmim w=57.74u l=57.74u
XC15 store gnd cap_cmim w=57.74u l=57.74u
XC16 store gnd cap_cmim w=57.74u l=57.74u
XC17 store gnd cap_cmim w=57.74u l=57.74u
XC18 store gnd cap_cmim w=57.74u l=57.74u
XC19 store gnd cap_cmim w=57.74u l=57.74u
XC20 store gnd cap_cmim w=57.74u l=57.74u
XC21 store gnd cap_cmim w=57.74u l=57.74u
XC22 store gnd cap_cmim w=57.74u l=57.74u
XC23 store gnd cap_cmim w=57.74u l=57.74u
XC24 store gnd cap_cmim w=57.74u l=57.74u
XC25 store gnd cap_cmim w=57.74u l=57.74u
XC26 store gnd cap_cmim w=57.74u l=57.74u
XC27 store gnd cap_cmim w=57.74u l=57.74u
XC28 store gnd cap_cmim w=57.74u l=57.74u
XC29 store gnd cap_cmim w=57.74u l=57.74u
XC30 store gnd cap_cmim w=57.74u l=57.74u
XC31 store gnd cap_cmim w=57.74u l=57.74u
XC32 store gnd cap_cmim w=57.74u l=57.74u
XC33 store gnd cap_cmim w=57.74u l=57.74u
XC34 store gnd cap_cmim w=57.74u l=57.74u
XC35 store gnd cap_cmim w=57.74u l=57.74u
XC36 store gnd cap_cmim w=57.74u l=57.74u
XC37 store gnd cap_cmim w=57.74u l=57.74u
XC38 store gnd cap_cmim w=57.74u l=57.74u
XC39 store gnd cap_cmim w=57.74u l=57.74u
XC40 store gnd cap_cmim w=57.74u l=57.74u
.ends storage
