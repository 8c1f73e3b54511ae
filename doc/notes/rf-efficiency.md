# RF chain efficiency

Since the rectifier was drawn, the match is 49 nH, tuned on the extracted core, whose input
carries 0.1 pF more from the coupling capacitors' lower plates (doc/notes/rectifier-layout.md).
What follows is the design on the schematic, before the core was drawn.

The RF chain was an off-core series inductor of 63 nH with Q = 50 at 953 MHz (7.54 ohm in
series) into the switched-well rectifier of 88/0.5 um diodes (doc/notes/rectifier-sizing.md).
The rectifier's own input capacitance, 0.45 to 0.48 pF against 1.8 to 2.6 kohm at -10 dBm, is
almost the shunt arm of an L-section from its input down to 50 ohm, so the inductor alone
resonates it and the port sees a resistance near 50 ohm. No capacitor is added at rfin.

pce953 gives 15.35% at tt, 12.37% at ss_cold and 19.70% at ff_hot, and both band rows are met
at tt (figures below and in doc/notes/rectifier-sizing.md, all from the schematic). With the
whole harvester at -12 dBm delivered into 200 kohm, load200k holds the store at the limiter's
clamp: 1.231 V at tt, 1.236 V at ss_cold and 1.228 V at ff_hot
(`signoff sim signoff/harvester.toml load200k --corner CORNER --samples 0`, with the deck that
starts each run pinned at its level, doc/notes/bench-runtime.md).

## Choosing the shunt arm

pce953 is on delivered power, so reflection costs it nothing, but the inductor's loss does.
The band rows are on available power, so reflection at 880 and 960 MHz costs them too. A
capacitor added at rfin raises the network's Q, which brings the port closer to 50 ohm but
gives the inductor a larger share of the power.

`make match-sweep` (`tools/match_sweep.py`) runs pce953 at ss_cold and both band rows at tt for
each added capacitance, on the schematic, each in a scratch copy of the tree. The added
capacitor is off-core, with Q = 100 at 953 MHz modelled by its series resistance. For each value
the inductor is retuned to resonate the rectifier's input at tt (2249 ohm and 462 fF, from
pce953 at tt) together with the added capacitance at the band centre, 920 MHz. pce953 needs no
tuning of its own: the inductor carries the port current whatever the detuning, so its share of
the delivered power is its series resistance over the total.

| Added C (fF) | L (nH) | pce953 ss_cold (%) | band880 tt (%) | s11 880 (dB) | band960 tt (%) | s11 960 (dB) |
|---|---|---|---|---|---|---|
| 0 | 63.1 | 12.30 | 13.34 | -10.25 | 13.31 | -11.17 |
| 20 | 60.6 | 12.14 | 13.45 | -10.78 | 13.26 | -11.48 |
| 40 | 58.3 | 11.94 | 13.49 | -11.26 | 13.15 | -11.68 |
| 60 | 56.2 | 11.95 | 13.48 | -11.61 | 12.99 | -11.74 |
| 80 | 54.2 | 11.65 | 13.39 | -11.85 | 12.80 | -11.67 |

pce binds at every corner and loses about 0.15 points for every 20 fF, while the band rows gain
at most 0.15 points at 880 MHz and lose at 960 MHz, so we added none and rounded L to 63 nH. The
sweep takes about 40 minutes on one core and is not part of CI.

## Band rows

The band rows ask for 12% against available power at 880 and 960 MHz, tt. The five rows of the
sweep are our recorded attempts with the switched-well rectifier, and every one meets both
rows. With the committed cell the benches give:

| Bench | pce_avail_pct (%) | s11_db |
|---|---|---|
| band880 | 13.30 | -10.17 |
| band960 | 13.36 | -11.27 |

Both come from `signoff sim signoff/harvester.toml band880 --corner tt --samples 0` (and
band960), schematic.

The first cut missed both rows by far (4.9% and 8.5%). Its rectifier converted only about 12%
of the delivered power at tt, and its 95 nH match resonated 0.28 pF, which made the network
narrow and left the port near 110 ohm at resonance.

## The first cut

The first cut used diodes with their wells on the anode. Four sizings (40/0.5 to 24/0.25 um
with 30 to 100 nH) all missed the band rows and met pce at ss_cold by at most 0.13 points
(10.13% with 28/0.25 um diodes and 95 nH). Its diodes needed close to 0.5 V of forward drop,
while a drain-to-well junction on the anode began to conduct at about 0.7 V of reverse voltage,
so wider or longer diodes could not be paid for in leakage. The switched wells removed that
junction, and the leakage they freed went into the longer diodes.
