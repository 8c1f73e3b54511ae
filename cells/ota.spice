* Limiter amplifier with a fast overvoltage path

.subckt ota store inp inn out nb hold gnd

* bias diode and tail, 100 nA from the bias mirror at nb
XMref nb nb store store sg13_lv_pmos w=2u l=2u
XMtail cs nb store store sg13_lv_pmos w=2u l=2u

* input pair
* The inn side is split in two equal halves: one drives out, the other senses the overdrive.
XM1 d1 inp cs store sg13_lv_pmos w=2u l=1u
XM2a out inn cs store sg13_lv_pmos w=1u l=1u
XM2b d2 inn cs store sg13_lv_pmos w=1u l=1u

* mirror load, M4 at half of M3 to match the M2a half
XM3 d1 d1 gnd gnd sg13_lv_nmos w=1u l=1u ng=2
XM4 out d1 gnd gnd sg13_lv_nmos w=0.5u l=1u

* overdrive sense
* M7 sinks four times the M2b current from e and Me sources 2.25 times the M1 current into it,
* so e falls only once the inn side carries 1.125 times the inp side (4 mV at tap_lim, tt).
* The comparison is a ratio, so a large tail cannot trip it while tap_lim is below vref.
* Every ratio is made of 0.5 um unit fingers: with mixed widths the narrow-width shift
* alone was enough to hold the path on below the onset.
XM6 d2 d2 gnd gnd sg13_lv_nmos w=0.5u l=1u
XM7 e d2 gnd gnd sg13_lv_nmos w=2u l=1u ng=4
XM5 p5 d1 gnd gnd sg13_lv_nmos w=0.5u l=1u
XMp5 p5 p5 store store sg13_lv_pmos w=1u l=0.5u ng=2
XMe e p5 store store sg13_lv_pmos w=4.5u l=0.5u ng=9

* slope kick
* 190 fF from store into the sense diode adds 57 nA at 0.3 V/us, about the M2b share of the tail,
* so a 0 dBm rise trips the path near the onset instead of after the 100 ns or more that the
* tail alone needs to pull e down.
XCk d2 store cap_cmim w=11.3u l=11.3u

* fast pull-up
* Mbd carries the excess at e and Mpu lifts the gate with 20 times that, a few uA at most.
* The gate then leads ncc by Rz times that current without waiting for Cc to charge.
* Msw cuts Mpu off while x is high, since below 0.7 V of store the pair is dead and the slope
* kick alone would trip e.
XMbd e e store store sg13_lv_pmos w=0.3u l=0.5u
XMpu out e pu store sg13_lv_pmos w=6u l=0.5u
XMsw pu x store store sg13_lv_pmos w=8u l=0.13u

* Miller compensation, 10 pF and 200 kohm
* At 1 uA of shunt current the store pole is the shunt's own gm over 200 pF, about 20 kHz when
* the rectifier's output resistance is high (-10 dBm). 10 pF puts the crossover below it at
* ff_hot, where 5 pF left 37 degrees.
XRz out ncc gnd rhigh w=0.5u l=68u
XCc ncc store cap_cmim w=82u l=82u

* start-up hold
* Mlim mirrors 24 times the inp side current, so the hold sinks about 2 uA below the onset,
* against 10 pF of Cc lifting the gate on a 0 dBm rise, and lets go by itself as tap_lim passes
* vref. pg_n drives it through 1 Mohm and 1 pF, so it stays on for about 1 us after power-good
* rises. Released at once, it left the gate to Cc while store was still rising fast, the shunt
* pulled store below 0.9 V into the pair's dead zone and power-good fell again.
XRh hold hg gnd rhigh w=0.5u l=340u
XCh hg gnd cap_cmim w=26u l=26u
XMhold out hg h gnd sg13_lv_nmos w=4u l=1u
XMlim h d1 gnd gnd sg13_lv_nmos w=24u l=1u ng=48

* low-store hold
* Below about 0.5 V of store pg_n lags store and the pair has no headroom, so Cc would lift the
* gate with store. Cx carries x up with store and Mxh holds the gate instead. Mxn empties x once
* the bias diode leaves nb above an NMOS threshold (store near 0.7 V), so it draws nothing at rest.
* Cx at 0.5 pF stays well above the Mxh and Msw gates that it drives.
XCx x store cap_cmim w=18u l=18u
XMxn x nb gnd gnd sg13_lv_nmos w=1u l=1u
XMxh out x gnd gnd sg13_lv_nmos w=2u l=1u

* estimated wire loads, to be removed once the block is drawn
XCW1 cs gnd cparasitic c=5f
XCW2 d1 gnd cparasitic c=5f
XCW3 d2 gnd cparasitic c=5f
XCW4 e gnd cparasitic c=5f
XCW5 p5 gnd cparasitic c=5f
XCW6 out gnd cparasitic c=5f
XCW7 ncc gnd cparasitic c=5f
XCW8 x gnd cparasitic c=5f
XCW9 h gnd cparasitic c=5f
XCW10 hg gnd cparasitic c=5f

.ends ota
