* placeholder until the block is designed
.subckt storage store gnd
XC1 store gnd cap_cmim w=50u l=50u
.ends storage
