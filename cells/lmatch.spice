* Off-core series-L match

.subckt lmatch rf rfin gnd
* Q = 50 at 953 MHz, so R = 2*pi*953 MHz*L/50. L resonates the rectifier's input at tt at the
* band centre, 920 MHz. Its own 0.46 pF is almost the shunt arm of an L-section from 2.2 kohm
* to 50 ohm, and the sweep in doc/notes/rf-efficiency.md found that an added shunt capacitor
* only costs pce953, so there is none.
L1 rf mid 63n
R1 mid rfin 7.54
.ends lmatch
