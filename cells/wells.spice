* Rectifier n-wells to substrate

.subckt wells w1 w2 w3 w4 w5 w6 gnd
* Zero-bias junction capacitance of one 11.8 um x 11.6 um well a diode, from the kit's ddnwpsub.
* The well holds the 88/0.5 um diode in eight fingers of 11 um (8.1 um of active), a 3 um strip
* for its two switches and one n-well tap, and 0.31 um of well enclosure on every side. The
* 16 um pairs of the odd wells fit the strip as two devices of eight 2 um fingers, about 9 um
* long together beside the tap, so every well is the same size:
* 137 um2 at 0.0701 fF/um2, 46.8 um of edge at 0.471 fF/um and 5.6 fF of corners, 37 fF.
* Neither the MOS models nor the extraction carry this capacitance, so it stays here beside the
* drawn core. The junction current is left out (doc/notes/well-junction.md), and the RF benches
* hold every well above -0.1 V instead.
XW1 w1 gnd cparasitic c=37f
XW2 w2 gnd cparasitic c=37f
XW3 w3 gnd cparasitic c=37f
XW4 w4 gnd cparasitic c=37f
XW5 w5 gnd cparasitic c=37f
XW6 w6 gnd cparasitic c=37f
.ends wells
