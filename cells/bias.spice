* Bias mirror of the 100 nA bench reference

.subckt bias store ibias nb_ota nb_pg gnd

* reference diode and outputs
* L = 10 um for matching and output resistance, and W = 2 um keeps the diode at 0.15 to 0.28 V
* across corners, so the reference keeps its compliance from store = 0.3 V.
* Drawn as one row of 2/10 um fingers in the order reference, nb_pg, nb_pg, nb_ota, between two
* off fingers: the nb_pg pair shares its drain in the middle, and the reference and the nb_ota
* output sit at equal distances from it.
XMd1 ibias gnd gnd gnd sg13_lv_nmos w=2u l=10u
XM0 ibias ibias gnd gnd sg13_lv_nmos w=2u l=10u

* comparator tail, 200 nA
* Twice the reference, since the latch's flip time on a fast rise of store scales with its current.
XM2 nb_pg ibias gnd gnd sg13_lv_nmos w=2u l=10u
XM3 nb_pg ibias gnd gnd sg13_lv_nmos w=2u l=10u

XM1 nb_ota ibias gnd gnd sg13_lv_nmos w=2u l=10u
XMd2 nb_ota gnd gnd gnd sg13_lv_nmos w=2u l=10u

.ends bias
