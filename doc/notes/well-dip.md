# Rectifier wells at a 0 dBm cold start

## What failed

The clamp bench's `well_min_v` must stay at or above -0.1 V at every corner, in place of the
kit's n-well diode, which the simulations leave out. With the 88/0.5 um rectifier of commit
80087d7 (1 um switch pairs, 8 um on the first well) it gave -0.259 V at tt, -0.299 V at ss_cold
and -0.209 V at ff_hot. The lowest point falls in the first 5 to 12 ns of the cold start, on the
wells of M1, M3 and M5.

## Cause

The odd diodes have gate and drain on a pumped node (a1, a2, a3) and source on a held node (gnd,
b1, b2). At a cold start the coupling capacitors are still empty, so the pumped nodes swing with
rfin, symmetrically about gnd. An odd well then sits in a capacitive divider, pulled by the
diode's gate over the well and its drain junction on the pumped side, and held by its own
capacitance to the substrate and the source junction on the other. In the ss_cold clamp run of
attempt 1 (`clamp_cold.txt`), w3 moves by 0.60 of a2's swing in every cycle from 2 ns to 13 ns,
and w2, whose diode has its gate on b1, by 0.14 to 0.19 of a1's. With rfin at 0.48 to 0.6 V of
amplitude, w1, w3 and w5 go 0.26 to 0.3 V below gnd. They come back above -0.1 V only once the
switches have lifted them, after about 13 ns at ss_cold.

The switches can do little there. Their gate drive is the amplitude of rfin, which is at or
below abs(Vth) of the 0.13 um lv PMOS in those cycles, and every node of the cell that swings
(rfin, a1, a2, a3) moves in phase with rfin while every other one (gnd, b1, b2, store) is held, so
no other gate connection in the cell gives more drive. Where the diffusions fall does not help
much either: with an even finger count the anode takes the outer strips, so the pumped node is
already on the smaller drain side of every odd diode.

The same coupling is what lets the rectifier meet its efficiency at ss_cold. At -10 dBm the A
switch has only the forward drop as gate drive, and the well reaches its anode while the diode
conducts, and goes a little below it (pce953's `well_min_v` of -0.05 V), only because the diode's
gate pulls it there. A well held against the pumped node at a cold start is held the same way in
operation, so it stays above the anode, and the body effect raises abs(Vth) of the diode.

## Attempts

Every figure is from the schematic, run from the project's root with
`signoff sim signoff/harvester.toml BENCH --corner CORNER --samples 0` on the commit named
(clamp at tt, ss_cold and ff_hot, pce953 at ss_cold, leakage at ff_hot and 85 C).

| Design | Commit | well_min_v tt (V) | well_min_v ss_cold (V) | well_min_v ff_hot (V) | pce953 pce_pct ss_cold (%) | pce953 well_min_v ss_cold (V) | leakage ileak_na ff_hot (nA) |
|---|---|---|---|---|---|---|---|
| Starting cell | 80087d7 | -0.259 | -0.299 | -0.209 | 12.37 | -0.053 | 21.66 |
| 1: 16/0.13 um pairs on the odd wells, 4 fingers | 3aa3d37 | -0.220 | -0.267 | -0.162 | 11.99 | -0.048 | 22.11 |
| 2: as 1, with an 88/2 um MOS capacitor from each odd well to its anode | 9255771 | (-0.071) | (-0.088) | (-0.051) | 4.37 | +0.073 | 22.11 |
| 3: as 1, pairs in 8 fingers of 2 um | f690fa5 | -0.220 | -0.268 | -0.162 | 12.03 | -0.049 | 22.12 |

The starting cell's pce953 and leakage figures are those of doc/notes/rectifier-sizing.md. Runs
on a commit other than the branch's head were made on a copy of the tree at that commit.

Attempt 1 widens the pairs of the odd wells only, since the even wells never go below -0.07 V.
It gains 32 to 46 mV and costs 0.37 points at ss_cold, almost all of it in the match, since the
rectifier alone (`pce_rect_pct`) goes only from 14.27% to 14.24% while the input capacitance grows
from 453 to 495 fF against the fixed inductor.

Attempt 2 adds the hold that the divider needs: 176 um2 of gate from each odd well to its anode
(gate, source and drain on the anode, so the device carries no channel current), which makes the
odd wells 11.6 um x 31.4 um and their junction capacitance 72 fF. The rectifier then delivers so
little at 0 dBm that store reaches only 1.01 to 1.03 V by the cold run's 12 us cap at every
corner, so the deck never restarts and the measurement prints no figure. The figures in
parentheses are the lowest well in that run's `clamp_cold.txt`, which holds above -0.1 V. pce953
falls to 4.37%, with every well now above its anode in operation (`well_min_v` +0.073 V).

Attempt 3 is attempt 1 with each 16 um switch drawn as eight 2 um fingers, which fit beside the
tap in the 3 um switch strip of the 11.8 um x 11.6 um well, so the wells cell keeps 37 fF. The
branch's head differs from its commit in comments only. Its figures are within a millivolt and
0.04 points of attempt 1. Every well is above -0.1 V from 12.7 ns into the cold start at
ss_cold and from 6.4 ns at ff_hot, and through the whole restart at both corners (lowest
-0.060 V and -0.049 V). The other clamp rows hold: store peaks at 1.259, 1.257 and 1.268 V, and
the shunt ends at 108.0, 106.9 and 110.7 uA (tt, ss_cold, ff_hot).

## What stands

We keep the starting cell. Attempt 3 meets pce953 at ss_cold and the leakage budget, but it
gains only 39 to 47 mV on the floor, which it still misses at every corner, and it costs
0.34 points of pce953 at ss_cold and 39 fF of input capacitance against the fixed match. That
reserve is kept for the wiring capacitance of the drawn core.

To keep an odd well above -0.1 V with 0.5 V of amplitude about gnd, the divider may pass only a
fifth of the swing where it passes 0.6 now, which takes about six times the present hold. That
hold also keeps the well above its anode in operation and costs the forward body bias the
efficiency rests on, as attempt 2 shows. Nothing in the kit conducts from a well to its anode
below 0.1 V of forward bias either (the switches need abs(Vth), the p+ junction about 0.5 V).
Meeting the floor takes odd diodes whose gates do not sit on the pumped nodes, which is a
different rectifier, or a check with the kit's n-well diode itself, which signoff cannot simulate
today (doc/notes/well-junction.md), to see whether ten nanoseconds near -0.3 V matter. The row
well_min_clamp stays in `signoff/pending` with the starting cell's figures.
