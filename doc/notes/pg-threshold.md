# Power-good threshold with the tap at 0.60

Power-good compares tap_pg, 15 of the divider's 25 units above gnd (0.60 of store), with the
0.6 V reference. The latch flips at a pair current ratio of 9.5, about 60 mV either side of
vref at the input, so pg rises when tap_pg reaches about 0.66 V (store 1.10 V) and falls when it
drops to about 0.54 V (store 0.90 V). Nothing is trimmed.

## Results

Rise and hysteresis over 30 mismatch samples at each corner, from the schematic, with
`signoff sim signoff/harvester.toml pgood --corner CORNER --samples 30 -j 1` on a copy of the
tree at commit 822d89b that holds the rectifier, wells and match of commit 8687e1a and the
divider, OTA and shunt of commit 058c3f6. Each corner took about 11.5 minutes on one core.

| Corner | Rise, lowest (V) | Rise, highest (V) | Hysteresis, lowest (V) |
|---|---|---|---|
| tt | 1.086 | 1.114 | 0.188 |
| ss_cold | 1.078 | 1.107 | 0.170 |
| ff_hot | 1.078 | 1.103 | 0.173 |

The goal for the rise is 1.04 to 1.16 V in every sample, which leaves room for the later rise
of a cold start (below). The row itself is 1.0 to 1.2 V with at least 0.1 V of hysteresis.

## Rise in a cold start

The pgood bench ramps store at 5 mV/us, so it measures the static threshold. A cold start
rises much faster near 1.1 V, about 0.08 V/us at -10 dBm and 0.5 V/us at 0 dBm, and the
release then comes later, because the divider's own capacitance makes tap_pg lag store and the
latch needs a few hundred ns to flip at 200 nA. The slope kick in the pgood cell (doc/notes/pgood.md)
pulls the flip forward in proportion to the slope, so the cold starts release pg with store
at 1.09 to 1.17 V (doc/notes/coldstart.md).

## Why the tap was at 0.64

The first cut's rectifier, with each n-well tied to its anode, levelled off near 1.06 V in a
-10 dBm cold start at tt and at 1.017 V at ff_hot, below a 1.10 V rise, so the tap moved one
unit up to 0.64 of store and power-good rose near 1.04 V. The switched-well rectifier removed
that ceiling, so the tap is back at 0.60 and the rise is back in the middle of the
specification's window.
