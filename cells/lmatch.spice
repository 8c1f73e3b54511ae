* Off-core series-L match

.subckt lmatch rf rfin gnd
* Q = 50 at 953 MHz, so R = 2*pi*953 MHz*L/50. L resonates the rectifier's input at ss_cold.
* That input is a little under the shunt arm an L-section needs, so the port sees about 110 ohm.
* We add no shunt capacitor at rfin because raising the network's Q costs more in the inductor.
L1 rf mid 95n
R1 mid rfin 11.4
.ends lmatch
