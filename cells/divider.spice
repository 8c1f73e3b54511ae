* Storage divider for the limiter and power-good taps
* 25 equal rhigh units of 160 kohm (w 0.5u, l 54u) give 4 Mohm, 300 nA at 1.2 V.
* tap_pg sits 15 units up (0.60 of store), tap_lim 12.2 units up (0.488 of store).

.subckt divider top tap_pg tap_lim gnd

* top ten units, store to tap_pg
XR1 top npg1 gnd rhigh w=0.5u l=54u
XR2 npg1 npg2 gnd rhigh w=0.5u l=54u
XR3 npg2 npg3 gnd rhigh w=0.5u l=54u
XR4 npg3 npg4 gnd rhigh w=0.5u l=54u
XR5 npg4 npg5 gnd rhigh w=0.5u l=54u
XR6 npg5 npg6 gnd rhigh w=0.5u l=54u
XR7 npg6 npg7 gnd rhigh w=0.5u l=54u
XR8 npg7 npg8 gnd rhigh w=0.5u l=54u
XR9 npg8 npg9 gnd rhigh w=0.5u l=54u
XR10 npg9 tap_pg gnd rhigh w=0.5u l=54u

* three units, tap_pg to tap_lim
* tap_lim sits inside the thirteenth unit, split 0.8 above to 0.2 below, so that the clamp lies
* near 1.24 V. On a whole unit (0.48) the OTA's own offset put it at 1.26 V, and one unit lower
* (0.52) gives 1.15 V.
XR11 tap_pg nlim1 gnd rhigh w=0.5u l=54u
XR12 nlim1 nlim2 gnd rhigh w=0.5u l=54u
XR13A nlim2 tap_lim gnd rhigh w=0.5u l=43.2u
XR13B tap_lim nbot0 gnd rhigh w=0.5u l=10.8u

* bottom twelve units
XR14 nbot0 nbot1 gnd rhigh w=0.5u l=54u
XR15 nbot1 nbot2 gnd rhigh w=0.5u l=54u
XR16 nbot2 nbot3 gnd rhigh w=0.5u l=54u
XR17 nbot3 nbot4 gnd rhigh w=0.5u l=54u
XR18 nbot4 nbot5 gnd rhigh w=0.5u l=54u
XR19 nbot5 nbot6 gnd rhigh w=0.5u l=54u
XR20 nbot6 nbot7 gnd rhigh w=0.5u l=54u
XR21 nbot7 nbot8 gnd rhigh w=0.5u l=54u
XR22 nbot8 nbot9 gnd rhigh w=0.5u l=54u
XR23 nbot9 nbot10 gnd rhigh w=0.5u l=54u
XR24 nbot10 nbot11 gnd rhigh w=0.5u l=54u
XR25 nbot11 gnd gnd rhigh w=0.5u l=54u

* estimated wire loads, to be removed once the block is drawn
XCW1 tap_pg gnd cparasitic c=5f
XCW2 tap_lim gnd cparasitic c=5f

.ends divider
