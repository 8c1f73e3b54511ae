# Rectifier sizing

The rectifier is a three-stage Dickson pump of six diode-connected sg13_lv PMOS, each in its own
n-well with two well switches. The switched wells removed the junction part of the reverse
leakage, and the sizes below spend what they freed on longer and wider diodes, which lower the
forward drop. Into 20 kohm at -10 dBm each diode carries the whole load current, and each 50 mV
taken off its forward drop is worth about a point of efficiency.

| Device | Size (W/L, um) | Why |
|---|---|---|
| M1 to M6 | 88/0.5, 8 fingers | L = 0.5 um lowers abs(Vth) by 63 mV at tt and 95 mV at ss_cold against minimum length; W spends 21 nA of leakage at ff_hot and 85 C |
| XSA1, XSC1 | 8/0.13, 2 fingers | the well of M1 is the only one whose anode is gnd |
| XSA2 to XSC6 | 1/0.13 | well switches, twice the trial's width for wells 2.6 times larger |
| XCC1, XCC2, XCC3 | 64, 60, 56 um square cap_cmim | coupling, descending, over 30 times the 0.15 pF of a pumped node |
| XCH1, XCH2 | 64, 60 um square | stage hold, descending |
| XCL | 20 um square | output loop across the last stage |
| wells | 39 fF each | 12.59 um x 11.62 um well as drawn by layout/rectifier.py, kit's ddnwpsub values (37 fF for the 11.8 um x 11.6 um estimate before the core was drawn) |

## Sizings tried

Every sizing was run by `python3 tools/rectifier_sizing.py 1` (schematic). The tool takes the
committed cells, replaces the device sizes and the well capacitance, drives rfin from a sine
source with no match at 85 uW (about -10 dBm delivered less the inductor), and loads the store
with 20 kohm and 20 pF. Efficiency, Rin, Cin and the lowest well are from ss_cold, leakage from
the leakage bench's operating point at ff and 85 C.

| Diode W/L (um), fingers | Switches W/L (um) | First pair W/L (um) | Well (fF) | Into rfin (uW) | Rectifier alone (%) | Rin (ohm) | Cin (fF) | Lowest well (V) | Leakage ff_hot (nA) |
|---|---|---|---|---|---|---|---|---|---|
| 28/0.25, 4 | 0.5/0.13 | 0.5/0.13 | 23 | 85.9 | 10.67 | 2771 | 152 | 0.096 | 12.8 |
| 64/0.5, 6 | 0.5/0.13 | 0.5/0.13 | 23 | 86.2 | 12.83 | 2523 | 331 | -0.084 | 15.5 |
| 88/0.5, 9 | 0.5/0.13 | 0.5/0.13 | 23 | 86.4 | 13.84 | 2360 | 410 | -0.145 | 21.0 |
| 72/0.35, 7 | 0.5/0.13 | 0.5/0.13 | 23 | 86.7 | 13.35 | 2389 | 322 | -0.043 | 22.6 |
| 104/0.7, 10 | 0.5/0.13 | 0.5/0.13 | 23 | 85.9 | 14.00 | 2406 | 522 | -0.213 | 19.2 |
| 88/0.5, 9 | 2/0.5 | 2/0.5 | 23 | 86.3 | 13.88 | 2400 | 435 | -0.128 | 20.4 |
| 96/0.5, 10 | 0.5/0.13 | 16/0.13 | 23 | 86.3 | 14.13 | 2357 | 463 | -0.113 | 22.9 |
| 88/0.5, 8 | 0.5/0.13 | 0.5/0.13 | 37 | 86.4 | 13.57 | 2414 | 434 | -0.063 | 20.9 |
| 88/0.5, 8 | 1/0.13 | 8/0.13 | 37 | 86.3 | 13.66 | 2423 | 448 | -0.055 | 21.7 |

The first row is the starting cell (28/0.25 um diodes). At about the same leakage, L = 0.5 um
gains three points over it, and L = 0.7 um only 0.2 more while its input capacitance grows by a
quarter, which the match then pays for in the inductor. L = 0.35 um leaks more for less. We
stopped at 88/0.5 um, which keeps 3 nA of the 25 nA budget at ff_hot and 85 C free for the
drawn core.

The larger diodes pull their wells further below the anode on every cycle. Only w1 has its
anode on gnd, so it is the only well that goes below gnd. Wider or longer switches barely help
(2/0.5 um switches on every well take w1 from -0.145 V to -0.128 V, and a 16 um first pair
beside 96 um diodes still leaves it at -0.113 V), because the A switch gets only the
forward drop as gate drive and stays in weak inversion at ss_cold. What holds the well is its
own capacitance to the substrate: with the 37 fF of the drawn well in place of the starting
cell's 23 fF, w1 stays above -0.063 V. The 8 um first pair adds 8 mV to that. The wells cell
therefore has to follow the drawn wells closely, since a well a third smaller would take w1
close to -0.1 V.

Coupling and hold capacitors stay at the starting cell's sizes. A pumped node carries about
0.15 pF in operation, which we read from the rectifier's input capacitance (448 fF over three
coupling branches), so the smallest coupling capacitor (4.7 pF) is over 30 times its node.

## Bench figures

From `signoff sim signoff/harvester.toml BENCH --corner CORNER --samples 0`, schematic, with the
63 nH match of doc/notes/rf-efficiency.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pce953 pce_pct (%) | 15.35 | 12.37 | 19.70 |
| pce953 pce_rect_pct (%) | 17.44 | 14.27 | 22.06 |
| pce953 rin_ohm | 2244 | 2646 | 1825 |
| pce953 cin_ff | 462 | 453 | 476 |
| pce953 vrev_max_v | 0.685 | 0.724 | 0.638 |
| pce953 well_min_v | -0.053 | -0.053 | -0.049 |
| leakage ileak_na at 85 C | 5.80 | 1.65 | 21.66 |

pce953 keeps 2.4 points over the 10% row at ss_cold for the wiring capacitance of the drawn
core, and the rectifier alone converts 14.3% there.
