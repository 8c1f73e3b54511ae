* Rectifier n-wells to substrate

.subckt wells w1 w2 w3 w4 w5 w6 gnd
* Zero-bias junction capacitance of one drawn well, from the kit's ddnwpsub. layout/rectifier.py
* draws each 12.59 um x 11.62 um well (it prints 146.3 um2 and 48.42 um of edge): 146.3 um2 at
* 0.0701 fF/um2, 48.42 um of edge at 0.471 fF/um and 5.6 fF of corners, 39 fF.
* Neither the MOS models nor the extraction carry this capacitance, so it stays here beside the
* drawn core. The junction current is left out (doc/notes/well-junction.md), and the RF benches
* hold every well above -0.1 V instead.
XW1 w1 gnd cparasitic c=39f
XW2 w2 gnd cparasitic c=39f
XW3 w3 gnd cparasitic c=39f
XW4 w4 gnd cparasitic c=39f
XW5 w5 gnd cparasitic c=39f
XW6 w6 gnd cparasitic c=39f
.ends wells
