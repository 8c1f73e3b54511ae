* Power-good comparator with a cross-coupled load

.subckt pgood store inp inn nb pg pg_n gnd

* input pair, tail from the bias mirror at nb
* NMOS inputs, since at the 0.9 V fall a PMOS pair has no headroom above the 0.6 V inputs.
* 8u/2u keeps each side in weak inversion at 100 nA, so the hysteresis is set by the load ratio alone.
* Drawn as 2u/2u fingers in the order AABBBBAA on one diffusion, each finger its own instance
* so that each draws its own mismatch. The end dummies are shorted on nb.
XM1_1 a inp nb gnd sg13_lv_nmos w=2u l=2u
XM1_2 a inp nb gnd sg13_lv_nmos w=2u l=2u
XM1_3 a inp nb gnd sg13_lv_nmos w=2u l=2u
XM1_4 a inp nb gnd sg13_lv_nmos w=2u l=2u
XM2_1 b inn nb gnd sg13_lv_nmos w=2u l=2u
XM2_2 b inn nb gnd sg13_lv_nmos w=2u l=2u
XM2_3 b inn nb gnd sg13_lv_nmos w=2u l=2u
XM2_4 b inn nb gnd sg13_lv_nmos w=2u l=2u
XDUMMY_PAIR1 nb nb nb gnd sg13_lv_nmos w=2u l=2u
XDUMMY_PAIR2 nb nb nb gnd sg13_lv_nmos w=2u l=2u

* diode loads
* 0.5 um long: the gate area on a and b sets how fast the latch flips on a fast rise of store.
* Two 0.5u/0.5u units a side, the unit of the cross-coupled loads and of M5, in the order
* ABBA. The end dummies are shorted on a.
XM3_1 a a store store sg13_lv_pmos w=0.5u l=0.5u
XM3_2 a a store store sg13_lv_pmos w=0.5u l=0.5u
XM4_1 b b store store sg13_lv_pmos w=0.5u l=0.5u
XM4_2 b b store store sg13_lv_pmos w=0.5u l=0.5u
XDUMMY_DIODE1 a a a store sg13_lv_pmos w=0.5u l=0.5u
XDUMMY_DIODE2 a a a store sg13_lv_pmos w=0.5u l=0.5u

* cross-coupled loads
* 9.5 times the diode: the latch flips at a pair current ratio of 9.5, about +-60 mV at the input
* (rise 1.10 V, fall 0.90 V).
* Nineteen 0.5u/0.5u units a side in one row, pairs of units alternating between the sides
* outward from a centre dummy and the right half a mirror of the left with a and b exchanged,
* so both sides share the row's centre. The end dummies are shorted on a and on b, the centre
* one on store.
XM3X_1 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_2 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_3 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_4 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_5 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_6 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_7 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_8 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_9 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_10 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_11 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_12 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_13 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_14 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_15 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_16 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_17 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_18 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM3X_19 a b store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_1 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_2 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_3 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_4 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_5 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_6 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_7 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_8 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_9 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_10 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_11 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_12 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_13 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_14 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_15 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_16 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_17 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_18 b a store store sg13_lv_pmos w=0.5u l=0.5u
XM4X_19 b a store store sg13_lv_pmos w=0.5u l=0.5u
XDUMMY_CROSS1 a a a store sg13_lv_pmos w=0.5u l=0.5u
XDUMMY_CROSS2 store store store store sg13_lv_pmos w=0.5u l=0.5u
XDUMMY_CROSS3 b b b store sg13_lv_pmos w=0.5u l=0.5u

* n pull-down, half of the a side
* M7 and M8 are short for the highest threshold: at ff_hot a 1u/2u device leaks 4.6 nA at
* Vgs = 0, more than M6 passes at store = 0.15 V. They are 1 um wide so that the mirror stays
* within 1.5 times at one sigma.
XM5 c a store store sg13_lv_pmos w=0.5u l=0.5u
XM7 c c gnd gnd sg13_lv_nmos w=1u l=0.13u
* Cc holds c down while store rises from zero. The drawn wiring puts only about 4 fF from c to
* gnd, against the 20 fF that c carried as an estimated load, and with that alone pg rose above
* half of store at 0.2 V in the 0 dBm cold start (coldstart0 at tt, pgood extracted).
XCc c gnd cap_cmim w=3.7u l=3.7u
XM8 n c gnd gnd sg13_lv_nmos w=1u l=0.13u

* release boost
* About 1 uA into the mirror while the latch has flipped (a low, b high) and pg is still low,
* so n falls in tens of ns. Mp cuts it once pg is up, so it draws nothing at rest, and Mn
* keeps it off below about 0.5 V of store, where the pair pulls a low with b.
XMq q1 a store store sg13_lv_pmos w=2.5u l=0.25u
XMp q2 pg q1 store sg13_lv_pmos w=2u l=0.13u
XMn c b q2 gnd sg13_lv_nmos w=2u l=0.13u

* slope kick
* On a 0 dBm rise of store (0.3 V/us) the latch alone flipped 0.5 us after store passed its
* threshold, at 1.25 V. Cs feeds Md with 0.2 pF times the slope, and Mk draws four times that
* from a (0.36 uA at 0.45 V/us, none at rest), so the flip starts sooner. Mi keeps it off while
* inp is low. Md and Mk are short for the high threshold: a 1 um long Mk leaks tens of nA at
* Vgs = 0 at ff_hot, which lowers the static rise. Mi is 1 um wide: at 4 um, with the limiter's
* tap lead lifting inp to 0.61 of store, it passed the kick at 0.29 V of inp in a 0 dBm cold
* start at ff_hot, and pg rose at 0.56 V of store.
XCs k store cap_cmim w=12u l=12u
XMd k k gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMi a inp m gnd sg13_lv_nmos w=1u l=0.13u
XMk m k gnd gnd sg13_lv_nmos w=2u l=0.13u

* n pull-up, eight times the b side
* Below about 0.5 V of store the pair pulls both a and b near gnd while the loads are still off,
* so M5 and M6 both conduct. M6 is then eight times M5, so n follows a slow rise of store
* and pg stays low from a storage node of zero. It draws nothing once n is at store.
XM6 n b store store sg13_lv_pmos w=4u l=0.5u

* store follower
* A fast rise of store (0.45 V/us at 0 dBm) outruns M6 at low store. About 100 fF from store,
* six times the 17 fF that the drawn n has to gnd and other nets, carries n up with it.
XCf n store cap_cmim w=8u l=8u

* output inverter
* Skewed low: a long NMOS with the lower threshold against a narrow short PMOS holds pg low
* even while n has risen only part of the way with store.
XM9 pg n store store sg13_lv_pmos w=0.15u l=0.13u
XM10 pg n gnd gnd sg13_lv_nmos w=0.5u l=2u

* pg_n buffer
* pg_n leaves the cell through its own inverter, so what the limiter's hold hangs on it (an RC
* of 1 Mohm and 1 pF, up to 0.5 uA on a 0 dBm rise) never loads n. Driven from n directly, that
* load held n back and pg pulsed high at 0.26 V of store in a 0 dBm cold start at ff_hot.
XM11 pg_n pg store store sg13_lv_pmos w=1u l=0.13u
XM12 pg_n pg gnd gnd sg13_lv_nmos w=0.5u l=0.13u

.ends pgood
