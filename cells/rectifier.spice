* Three-stage Dickson rectifier of diode-connected lv PMOS

.subckt rectifier rfin store gnd

* diodes, anode (source) tied to its own well
* L = 0.5 um takes most of the halo drop in |Vth| (0.46 V against 0.55 V at minimum length,
* ss, -20 C) for a quarter of the gate area of L = 1 um. W = 48 um in six fingers of 8 um: at
* 80 um the match loss grew with the input capacitance and ss_cold lost 0.6 points, and the
* leakage at ff_hot rose to 66 nA.
XM1 a1 a1 gnd gnd sg13_lv_pmos w=48u l=0.5u ng=6
XM2 b1 b1 a1 a1 sg13_lv_pmos w=48u l=0.5u ng=6
XM3 a2 a2 b1 b1 sg13_lv_pmos w=48u l=0.5u ng=6
XM4 b2 b2 a2 a2 sg13_lv_pmos w=48u l=0.5u ng=6
XM5 a3 a3 b2 b2 sg13_lv_pmos w=48u l=0.5u ng=6
XM6 store store a3 a3 sg13_lv_pmos w=48u l=0.5u ng=6

* n-well to substrate, zero-bias capacitance of one 8.6 um x 7.7 um well a device
* These stand in for the kit's ddnwpsub, which signoff does not take as a kit device and which
* stops ngspice-45 once a well is forward biased past 0.255 V, as M2, M4 and M6 are each cycle.
* M1's well is gnd. The omitted junction current is checked once outside CI.
XW2 a1 gnd cparasitic c=26f
XW3 b1 gnd cparasitic c=26f
XW4 a2 gnd cparasitic c=26f
XW5 b2 gnd cparasitic c=26f
XW6 a3 gnd cparasitic c=26f

* coupling, descending toward the output, about 20 times the node they drive
XCC1 a1 rfin cap_cmim w=64u l=64u
XCC2 a2 rfin cap_cmim w=60u l=60u
XCC3 a3 rfin cap_cmim w=56u l=56u

* stage hold, descending
XCH1 b1 gnd cap_cmim w=64u l=64u
XCH2 b2 gnd cap_cmim w=60u l=60u

* output loop across the last stage
XCL b2 store cap_cmim w=20u l=20u

* estimated wire loads, to be removed once the block is drawn
XCW1 rfin gnd cparasitic c=5f
XCW2 a1 gnd cparasitic c=5f
XCW3 b1 gnd cparasitic c=5f
XCW4 a2 gnd cparasitic c=5f
XCW5 b2 gnd cparasitic c=5f
XCW6 a3 gnd cparasitic c=5f
XCW7 store gnd cparasitic c=5f

.ends rectifier
