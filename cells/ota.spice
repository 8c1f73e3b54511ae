* Limiter amplifier: five-transistor OTA with a start-up hold and a turn-on
*
* A PMOS pair, since its output falls to gnd: an NMOS pair would work from about 0.8 V of store
* but leave the shunt gate at its common source, vref - Vgs, 0.1 to 0.25 V, where the drawn shunt
* passes 0.24 to 2.5 uA at 1.2 V and ff_hot, against the 1.5 uA iq row. The PMOS pair has no
* headroom below about 0.9 V of store (1.1 V on the vref side), which the hold covers.

.subckt ota store inp inn out nb gnd hold

* bias leg and tail, 100 nA each
* Mbias copies nb into the tail: 119 to 129 nA at the onset (limstatic, no mismatch, tt, ss_cold
* and ff_hot), so the tail sits in the plan's 100 nA budget of iq.
XMbias nb nb store store sg13_lv_pmos w=2u l=4u
XMtail cs nb store store sg13_lv_pmos w=2u l=4u

* input pair
* Wide for weak inversion, so the turn-on current below is steered sharply. M2 is 10% wider than
* M1, which puts the balance 3.5 mV below vref at tap_lim and centres the onset and the 100 uA
* clamp in their rows (onset 1.221 to 1.225 V, clamp at 100 uA 1.229 to 1.231 V, schematic).
* Drawn as one row of 0.4/2 um fingers, 20 for M1 and 22 for M2, so the ratio is exact. Fingers
* go in drain-sharing pairs in the order BAABBAABBA B ABBAABBAAB (A for M1), which is symmetric
* about the middle pair, and an off finger at each end keeps the outer units' surroundings equal.
XMd1 cs store store store sg13_lv_pmos w=0.4u l=2u
XM2_1 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_2 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM1_1 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_2 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_3 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_4 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM2_3 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_4 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_5 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_6 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM1_5 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_6 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_7 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_8 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM2_7 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_8 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_9 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_10 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM1_9 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_10 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM2_11 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_12 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM1_11 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_12 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM2_13 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_14 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_15 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_16 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM1_13 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_14 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_15 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_16 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM2_17 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_18 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_19 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_20 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM1_17 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_18 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_19 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM1_20 d1 inp cs store sg13_lv_pmos w=0.4u l=2u
XM2_21 out inn cs store sg13_lv_pmos w=0.4u l=2u
XM2_22 out inn cs store sg13_lv_pmos w=0.4u l=2u
XMd2 cs store store store sg13_lv_pmos w=0.4u l=2u

* mirror
* 8 um long for gain: the clamp at 100 uA sits 6 to 11 mV above the onset. A 16 um mirror
* halved that but raised the 0 dBm cold-start peak by 10 to 20 mV.
* Drawn as four 0.5/8 um fingers in the order ABBA (A for M3) between two off fingers, each in
* its own diffusion and wholly on gnd: sharing the outer d1 strips, they leaked from d1 and
* lowered the onset by 3 mV at ff_hot.
XMd3 gnd gnd gnd gnd sg13_lv_nmos w=0.5u l=8u
XM3_1 d1 d1 gnd gnd sg13_lv_nmos w=0.5u l=8u
XM4_1 out d1 gnd gnd sg13_lv_nmos w=0.5u l=8u
XM4_2 out d1 gnd gnd sg13_lv_nmos w=0.5u l=8u
XM3_2 d1 d1 gnd gnd sg13_lv_nmos w=0.5u l=8u
XMd4 gnd gnd gnd gnd sg13_lv_nmos w=0.5u l=8u

* Miller compensation, 1 pF and 2 Mohm
* 1 pF keeps 55 to 75 degrees at 1 uA of shunt current; with 0.5 pF ff_hot fell to 45.
* Rz is drawn as eight 85 um units in series.
XRz_1 out rz1 gnd rhigh w=0.5u l=85u
XRz_2 rz1 rz2 gnd rhigh w=0.5u l=85u
XRz_3 rz2 rz3 gnd rhigh w=0.5u l=85u
XRz_4 rz3 rz4 gnd rhigh w=0.5u l=85u
XRz_5 rz4 rz5 gnd rhigh w=0.5u l=85u
XRz_6 rz5 rz6 gnd rhigh w=0.5u l=85u
XRz_7 rz6 rz7 gnd rhigh w=0.5u l=85u
XRz_8 rz7 ncc gnd rhigh w=0.5u l=85u
XCc ncc store cap_cmim w=25.8u l=25.8u

* start-up hold
* Below the pair's headroom nothing drives the gate, and a rise of store pushes Cc times its slope
* into ncc (0.6 uA at 0 dBm). Cx carries h up with store, so Mh holds ncc and Mg the gate near
* gnd from about 0.3 V of store. Mhn empties h once the pair conducts, so the hold lets go on
* headroom alone and is off at rest. Mh and Mg are short for the high threshold: at the onset
* and ff_hot they leak 0.3 to 1.0 nA of the 120 nA tail, where 1 um and 0.5 um leaked 1.2 nA.
* With the hold, the shunt takes at most 0.65 uA below 1.0 V of store in a 0 dBm cold start
* (coldstart0, rise_shunt_ua, every corner), and its current at the onset is at most 0.41% of
* the tail (limstatic, no mismatch).
XCx h store cap_cmim w=8u l=8u
XMhn h d1 gnd gnd sg13_lv_nmos w=2u l=8u
* Mh and Mg return to their own port, hold, which the top level ties to gnd: limstatic reads
* the hold's current there, since extraction renumbers the devices.
XMh ncc h hold gnd sg13_lv_nmos w=0.6u l=0.13u
XMg out h hold gnd sg13_lv_nmos w=0.3u l=0.13u

* turn-on
* Ck feeds the pair's common source with its share of a rise of store, which the pair steers:
* into the mirror below the onset, where it cancels what Cc pushes into the gate, and into the
* gate above it: at a 0.8 V/us rise the gate reaches 90% of its 0 dBm level 108 ns after tap_lim
* passes vref (rfremove, ff_hot_low, schematic). It draws nothing at rest. Cl leads the
* divider's tap by its own capacitance, which trailed store by about 30 mV on a 0 dBm rise. With
* Ck alone and a 4/4 um pair the restart of the clamp bench peaked at 1.324 V at tt, with this
* pair and Cl at 1.293 V. Cl lifts tap_pg with the string, to 0.61 of
* store during a 0 dBm rise, which power-good's slope kick allows for (its Mi).
* Ck is four 57.5 um units: the kit's cmim cell stops at 8 pF, about 73 um square.
XCk_1 cs store cap_cmim w=57.5u l=57.5u
XCk_2 cs store cap_cmim w=57.5u l=57.5u
XCk_3 cs store cap_cmim w=57.5u l=57.5u
XCk_4 cs store cap_cmim w=57.5u l=57.5u
XCl inp store cap_cmim w=8u l=8u

.ends ota
