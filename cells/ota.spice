* Limiter amplifier: five-transistor OTA with a start-up hold and a turn-on

.subckt ota store inp inn out nb gnd
XMbias nb nb store store sg13_lv_pmos w=2u l=4u
XMtail cs nb store store sg13_lv_pmos w=2u l=4u
XM1 d1 inp cs store sg13_lv_pmos w=8u l=2u
XM2 out inn cs store sg13_lv_pmos w=8.8u l=2u
XM3 d1 d1 gnd gnd sg13_lv_nmos w=1u l=8u
XM4 out d1 gnd gnd sg13_lv_nmos w=1u l=8u
XRz out ncc gnd rhigh w=0.5u l=680u
XCc ncc store cap_cmim w=25.8u l=25.8u
XCx h store cap_cmim w=8u l=8u
XMhn h d1 gnd gnd sg13_lv_nmos w=2u l=8u
XMh ncc h gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMg out h gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XCk cs store cap_cmim w=115u l=115u
XCW1 cs gnd cparasitic c=5f
XCW2 d1 gnd cparasitic c=5f
XCW3 out gnd cparasitic c=5f
XCW4 ncc gnd cparasitic c=5f
XCW5 h gnd cparasitic c=5f
.ends ota
