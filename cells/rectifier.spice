* Three-stage Dickson rectifier of diode-connected lv PMOS

.subckt rectifier rfin store gnd

* diodes, anode (source) tied to its own well
* L = 0.5 um takes most of the halo drop in |Vth| (0.46 V against 0.55 V at minimum length,
* ss, -20 C) for a quarter of the gate area of L = 1 um. W = 40 um in four fingers carries the
* 20 kohm load current at ss_cold with a forward peak near 0.45 V.
XM1 a1 a1 gnd gnd sg13_lv_pmos w=40u l=0.5u ng=4
XM2 b1 b1 a1 a1 sg13_lv_pmos w=40u l=0.5u ng=4
XM3 a2 a2 b1 b1 sg13_lv_pmos w=40u l=0.5u ng=4
XM4 b2 b2 a2 a2 sg13_lv_pmos w=40u l=0.5u ng=4
XM5 a3 a3 b2 b2 sg13_lv_pmos w=40u l=0.5u ng=4
XM6 store store a3 a3 sg13_lv_pmos w=40u l=0.5u ng=4

* n-well to substrate, zero-bias capacitance of one 10.6 um x 6 um well a device
* These stand in for the kit's ddnwpsub, which signoff does not take as a kit device and which
* stops ngspice-45 once a well is forward biased past 0.255 V, as M2, M4 and M6 are each cycle.
* M1's well is gnd. The omitted junction current is checked once outside CI.
XW2 a1 gnd cparasitic c=26f
XW3 b1 gnd cparasitic c=26f
XW4 a2 gnd cparasitic c=26f
XW5 b2 gnd cparasitic c=26f
XW6 a3 gnd cparasitic c=26f

* coupling, descending toward the output
XCC1 a1 rfin cap_cmim w=45u l=45u
XCC2 a2 rfin cap_cmim w=42u l=42u
XCC3 a3 rfin cap_cmim w=40u l=40u

* stage hold, descending
XCH1 b1 gnd cap_cmim w=45u l=45u
XCH2 b2 gnd cap_cmim w=42u l=42u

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
