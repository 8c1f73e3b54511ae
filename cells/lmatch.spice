* Off-core series-L match

.subckt lmatch rf rfin gnd
* Q = 50 at 953 MHz, so R = 2*pi*953 MHz*L/50. L resonates the rectifier's input at ss_cold,
* whose capacitance already exceeds the shunt arm an L-section needs, so nothing is added at rfin.
L1 rf mid 46n
R1 mid rfin 5.51
.ends lmatch
