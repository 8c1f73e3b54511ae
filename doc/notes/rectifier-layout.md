# Rectifier layout

`layout/rectifier.py` draws the core with the kit's PCells (`make layout` writes
`build/gds/rectifier.gds`). The six stages sit in one row in stage order, in pairs under the
coupling capacitor that drives the pair's shared node. Each stage is one n-well holding its
88/0.5 um diode in eight 11 um fingers, its two well switches in a column beside it, and one
n-well tap. Every second stage is drawn upside down, so that the cathode row of one stage and
the anode row of the next lie on the same side and join in Metal1 without a crossing. The a
nodes therefore meet on top, under the coupling capacitors, and b1, b2 and store meet below,
over the hold capacitors and the loop capacitor. The coupling capacitors' lower plates (Metal5)
are rfin and join a 5 um Metal5 bar along their upper edges, where rfin is labelled.

Inside a stage the gates are joined by a poly bar above the fingers and contacted on every
drain strip on the way to the cathode row. The A switch's gate reaches the cathode row on Metal2
and the C switch's gate reaches the anode row on Metal3, because the two cross. Both switch
drains go over to a Metal2 strap on the tap, which holds the well port (w1 to w6 are labelled on
the tap's Metal1). Substrate ties sit in the gaps between wells and join a Metal4 ground line
through the row. The core holds no N+ outside an n-well, so LU.b has nothing to judge
(`make rules`).

| Figure | Value |
|---|---|
| Area (signoff's `rectifier.area_um2`) | 28,960 um2, 187 um x 155 um |
| One well | 12.59 um x 11.62 um, 146.3 um2, 48.42 um of edge |
| Extracted devices | 48 diode fingers, 12 switches, 6 capacitors |

## Wiring capacitance

From `signoff extract signoff/rectifier.toml rectifier`, summing every capacitor of
`build/extracted/rectifier.spice` on each node. The schematic carried 5 fF of estimated wire
load on each of these nodes before the core was drawn.

| Node | To gnd (fF) | In all (fF) |
|---|---|---|
| rfin | 101.2 | 118.9 |
| a1 | 18.4 | 41.7 |
| a2 | 10.1 | 41.1 |
| a3 | 11.6 | 40.2 |
| b1 | 20.4 | 43.3 |
| b2 | 21.3 | 45.8 |
| store | 8.1 | 21.9 |

Most of what rfin gained is the coupling capacitors' lower plates over the substrate, about
12,000 um2 of Metal5. The rest of each pumped node's total is coupling to its neighbours and to
its own well. The wells' capacitance to the substrate is not extracted and stays in the `wells`
cell, now 39 fF each from the drawn well.

## Failures met while drawing

**The match detuned by the lower plates.** With the 63 nH match of the schematic, pce953 on the
extracted core fell from 15.34% to 13.32% at tt (`signoff sim signoff/rectifier.toml pce953
--corner tt`), and the port saw 587 fF in place of 462 fF. The larger shunt arm draws more
reactive current through the inductor's 7.5 ohm, and the band centre moved down towards 880
MHz. We retuned the series inductor on the extracted core, Q = 50 kept, each value in a scratch
copy with `signoff sim signoff/harvester.toml BENCH --corner tt --samples 0` (pce953 at
ss_cold):

| L (nH) | band880 tt (%) | s11 880 (dB) | band960 tt (%) | s11 960 (dB) | pce953 ss_cold (%) |
|---|---|---|---|---|---|
| 45 | 8.89 | -5.6 | 14.13 | -18.3 | |
| 47 | 10.97 | -7.6 | 13.86 | -16.8 | |
| 49 | 12.69 | -10.4 | 12.83 | -12.2 | |
| 50 | 13.36 | -12.3 | 12.11 | -10.5 | 11.41 |
| 54 | 14.47 | -31.2 | 8.54 | -6.0 | |

49 nH balances the two band rows, which keep 0.7 points of margin, against 1.3 points on the
schematic. The runs at 50 and 54 nH used the first drawing, with 2 um gaps between wells.

**nBuLay beside another net's well.** The kit's n-well tap PCell draws nBuLay under the tap. With
2 um gaps between wells, the lost-strap fault's layout failed NBL.c and NBL.d (2.2 um of PWell
from nBuLay to a well of another net) at the tie between wells 3 and 4. The clean layout did not fail
there, and we did not find out why the deck tells the two cases apart. Wells 3 and 4 are
different nets in both, so we widened every gap to 2.6 um, which meets the rule whatever nets
the deck sees.

**Fewer fingers cost pce.** Magic extracts every finger as a device of its own, so the drawn
rectifier simulates 60 transistors against the schematic's 18, and its benches ran two to three
times longer (load200k at tt: 20 minutes on the extracted core against 6 on the schematic, with
five runs sharing the machine). We tried the diodes in four 22 um fingers, which gave 38
transistors and halved load200k's time at tt, but the taller stage made each well 198 um2 with
62.8 um of edge (49 fF in the `wells` cell) and pce953 on the extracted core fell to 11.65% at tt and 9.19% at
ss_cold, under the 10% row (each `signoff sim signoff/harvester.toml pce953 --corner C
--samples 0`, 49 nH). We went back to eight 11 um fingers. The time was won back in the benches
instead: the delivered-power search now brings the source within 0.03 dB in its short runs, so
that the first 12 us settled run of load200k usually holds, and `make check` runs the three
configurations side by side.

## Waveforms read

In the CI run of d2312aa (both cores extracted), the clamp bench's restart holds store at 1.24
to 1.26 V with 134 to 141 uA in the shunt and its gate at 0.42 to 0.61 V over the last half of
the run at every corner, so the limiter carries the excess (`clamp_restart.txt`). In the
coldstart bench, pg stays below 26 mV while store is under 1.0 V and rises at 10.86, 13.84 and
8.21 us with store at 1.116, 1.117 and 1.093 V at tt, ss_cold and ff_hot (`coldstart.txt`).
