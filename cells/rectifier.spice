* Three-stage Dickson rectifier of diode-connected lv PMOS

.subckt rectifier rfin store gnd

* diodes, anode (source) tied to its own well
* L = 0.25 um keeps most of the halo drop in |Vth| for half the gate area per W/L of L = 0.5 um.
* W = 28 um in four fingers of 7 um holds the leakage at ff_hot near 40 nA, which grows with W
* roughly as 1.4 nA/um at this length. Cin at ss_cold is 0.28 pF against 0.61 pF for 48/0.5.
XM1 a1 a1 gnd gnd sg13_lv_pmos w=28u l=0.25u ng=4
XM2 b1 b1 a1 a1 sg13_lv_pmos w=28u l=0.25u ng=4
XM3 a2 a2 b1 b1 sg13_lv_pmos w=28u l=0.25u ng=4
XM4 b2 b2 a2 a2 sg13_lv_pmos w=28u l=0.25u ng=4
XM5 a3 a3 b2 b2 sg13_lv_pmos w=28u l=0.25u ng=4
XM6 store store a3 a3 sg13_lv_pmos w=28u l=0.25u ng=4

* n-well to substrate, zero-bias capacitance of one 7.6 um x 5.0 um well a device
* These stand in for the kit's ddnwpsub, which signoff does not take as a kit device and which
* stops ngspice-45 once a well is forward biased past 0.255 V, as M2, M4 and M6 are each cycle.
* M1's well is gnd. tests/test_well_junction.py checks the reverse current with the kit's diode.
XW2 a1 gnd cparasitic c=20f
XW3 b1 gnd cparasitic c=20f
XW4 a2 gnd cparasitic c=20f
XW5 b2 gnd cparasitic c=20f
XW6 a3 gnd cparasitic c=20f

* coupling, descending toward the output, over 20 times the node they drive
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
