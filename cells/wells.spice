* Rectifier n-wells to substrate

.subckt wells w1 w2 w3 w4 w5 w6 gnd
* Zero-bias junction capacitance of one 7.6 um x 7.0 um well a diode, from the kit's ddnwpsub:
* 53 um2 at 0.070 fF/um2, 29.2 um of edge at 0.471 fF/um and 5.6 fF of corners.
* Neither the MOS models nor the extraction carry this capacitance, so it stays here beside the
* drawn core. The junction current is left out (doc/notes/well-junction.md), and the RF benches
* hold every well above -0.1 V instead.
XW1 w1 gnd cparasitic c=23f
XW2 w2 gnd cparasitic c=23f
XW3 w3 gnd cparasitic c=23f
XW4 w4 gnd cparasitic c=23f
XW5 w5 gnd cparasitic c=23f
XW6 w6 gnd cparasitic c=23f
.ends wells
