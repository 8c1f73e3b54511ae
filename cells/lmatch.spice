* Off-core series-L match

.subckt lmatch rf rfin gnd
* Q = 50 at 953 MHz, so R = 2*pi*953 MHz*L/50. L is tuned on the extracted rectifier, whose
* input is 2.3 kohm and 0.59 pF at tt (0.1 pF of it the coupling capacitors' lower plates), to
* balance the two band rows (doc/notes/rectifier-layout.md). That 0.59 pF is almost the shunt arm
* of an L-section from 2.3 kohm to 50 ohm, and the sweep in doc/notes/rf-efficiency.md found that
* an added shunt capacitor only costs pce953, so there is none.
L1 rf mid 49n
R1 mid rfin 5.87
.ends lmatch
