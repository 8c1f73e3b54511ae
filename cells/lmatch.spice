* Off-core series-L match

.subckt lmatch rf rfin gnd
* Q = 50 at 953 MHz, R = 2*pi*953 MHz*L/50. The rectifier's own input capacitance is the shunt
* arm, so no capacitor is added at rfin.
L1 rf mid 50n
R1 mid rfin 5.99
.ends lmatch
