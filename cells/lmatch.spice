* Off-core series-L match

.subckt lmatch rf rfin gnd
* Q = 50 at 953 MHz, so R = 2*pi*953 MHz*L/50. The rectifier's own 0.45 pF is close to the shunt
* arm of an L-section from its 2.2 to 2.6 kohm down to 50 ohm, so L alone resonates it.
L1 rf mid 62n
R1 mid rfin 7.42
.ends lmatch
