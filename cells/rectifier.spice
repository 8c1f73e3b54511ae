* Three-stage Dickson rectifier of diode-connected lv PMOS with switched wells

.subckt rectifier rfin store w1 w2 w3 w4 w5 w6 gnd

* diodes, source on the anode, each in its own well
* L = 0.5 um takes 63 mV (tt) to 95 mV (ss_cold) off |Vth| against minimum length and halves
* the leakage per um of L = 0.25 um. W = 88 um spends the 21 nA of leakage at ff_hot and 85 C
* that the switched wells leave free. Wider adds input capacitance faster than it lowers the
* forward drop.
XM1 a1 a1 gnd w1 sg13_lv_pmos w=88u l=0.5u ng=8
XM2 b1 b1 a1 w2 sg13_lv_pmos w=88u l=0.5u ng=8
XM3 a2 a2 b1 w3 sg13_lv_pmos w=88u l=0.5u ng=8
XM4 b2 b2 a2 w4 sg13_lv_pmos w=88u l=0.5u ng=8
XM5 a3 a3 b2 w5 sg13_lv_pmos w=88u l=0.5u ng=8
XM6 store store a3 w6 sg13_lv_pmos w=88u l=0.5u ng=8

* well switches
* Each well follows the higher of its diode's two terminals: the A switch ties it to the anode
* while the diode conducts, the C switch to the cathode while it blocks. The A switch gets only
* the forward drop as gate drive, so at ss_cold it stays in weak inversion, and the diode's own
* capacitance pulls its well below the anode on every cycle. The well's capacitance to the
* substrate holds most of that back. Only w1 has its anode on gnd, so only w1 dips below gnd,
* and its pair is 8 um wide for 8 mV more margin there. The others are 1 um for wells 2.6 times
* the area of the first cut's.
XSA1 w1 a1 gnd w1 sg13_lv_pmos w=8u l=0.13u ng=2
XSC1 w1 gnd a1 w1 sg13_lv_pmos w=8u l=0.13u ng=2
XSA2 w2 b1 a1 w2 sg13_lv_pmos w=1u l=0.13u
XSC2 w2 a1 b1 w2 sg13_lv_pmos w=1u l=0.13u
XSA3 w3 a2 b1 w3 sg13_lv_pmos w=1u l=0.13u
XSC3 w3 b1 a2 w3 sg13_lv_pmos w=1u l=0.13u
XSA4 w4 b2 a2 w4 sg13_lv_pmos w=1u l=0.13u
XSC4 w4 a2 b2 w4 sg13_lv_pmos w=1u l=0.13u
XSA5 w5 a3 b2 w5 sg13_lv_pmos w=1u l=0.13u
XSC5 w5 b2 a3 w5 sg13_lv_pmos w=1u l=0.13u
XSA6 w6 store a3 w6 sg13_lv_pmos w=1u l=0.13u
XSC6 w6 a3 store w6 sg13_lv_pmos w=1u l=0.13u

* coupling, descending toward the output
* Each pumped node carries about 0.15 pF in operation, so 6.1 to 4.7 pF is over 30 times that.
XCC1 a1 rfin cap_cmim w=64u l=64u
XCC2 a2 rfin cap_cmim w=60u l=60u
XCC3 a3 rfin cap_cmim w=56u l=56u

* stage hold, descending
XCH1 b1 gnd cap_cmim w=64u l=64u
XCH2 b2 gnd cap_cmim w=60u l=60u

* output loop across the last stage
XCL b2 store cap_cmim w=20u l=20u

.ends rectifier
