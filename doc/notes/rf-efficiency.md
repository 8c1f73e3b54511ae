# RF chain efficiency short of its rows

## What failed

The first cut of the RF chain missed the pce row at ss_cold and both band rows. Four sizings
were run through `pce953` (-10 dBm delivered, 953 MHz, 20 kohm), each with the series L retuned
to the rectifier's input at ss_cold and R = 2*pi*953 MHz*L/50.

| Attempt | Diodes (W/L, um) | Coupling caps | Match | pce953 tt | pce953 ss_cold | leakage ff_hot, 85 C |
|---|---|---|---|---|---|---|
| 1 | 40/0.5 | 3.0, 2.6, 2.4 pF | 50 nH | about 10 % (never settled in 6 us) | not run | not run |
| 2 | 80/0.5 | 6.1, 5.4, 4.7 pF | 30 nH | 10.2 % | 7.96 % | 66 nA |
| 3 | 48/0.5 | 6.1, 5.4, 4.7 pF | 46 nH | 10.4 % | 8.55 % | 40 nA |
| 4a | 32/0.3 | 6.1, 5.4, 4.7 pF | 80 nH | not run | 9.93 % | 39 nA |
| 4b | 28/0.25 | 6.1, 5.4, 4.7 pF | 95 nH | 12.2 % | 10.13 % | 40 nA |
| 4c | 24/0.25 | 6.1, 5.4, 4.7 pF | 100 nH | not run | 9.90 % | 34 nA |

In attempt 4 we first chose W at each length so that the chain leaks about 40 nA at ff_hot,
from an operating point of the six diodes alone at 85 C, and then ran `pce953` at ss_cold. A
first run at 70 nH gave Rp and Cin, and the L in the table resonates that input. The leakage of
4a and 4c comes from that operating point, the rest from the leakage bench. Each figure came from

```
signoff sim signoff/harvester.toml pce953 --corner ss_cold --samples 0
signoff sim signoff/harvester.toml leakage --corner ff_hot --samples 0
```

on a copy of the tree holding the candidate cells.

Attempt 4b is the design. Its figures at every corner are below.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| pce953 pce_pct | 12.22 % | 10.13 % | 14.11 % |
| pce953 rin_ohm | 2588 | 3045 | 2051 |
| pce953 cin_ff | 280 | 282 | 280 |
| pce953 vrev_max_v | 0.74 | 0.78 | 0.68 |
| leakage at 85 C | 10.7 nA | 2.8 nA | 40.3 nA |

The band rows, on available power at tt, are 8.5% at 960 MHz and 4.9% at 880 MHz, against 9.1%
and 7.0% for attempt 3. The match now resonates a smaller capacitance with a larger L, so it is
narrower, and at resonance the rectifier looks like about 110 ohm rather than 50 ohm.

## Cause

The diodes need close to 0.5 V of forward drop to carry the load current in the short part of
each cycle where they conduct, so the rectifier alone converts 11 to 13% at these levels. The
reverse peak per device, two input peaks less a forward drop, then sits at 0.68 to 0.78 V. That
is where the drain to well junction of a device with its well on the anode starts to conduct,
and wider devices that would lower the drop add input capacitance. In attempt 3, Cin of 0.6 pF
at Rp = 3.4 kohm gave the rectifier a Q of about 12, above the 8 that an L-section needs, so the
Q = 50 inductor took about 20% of the delivered power. At L = 0.25 um the leakage per um of
width is 1.7 times that at 0.5 um, but the gate area per um is half, so at equal leakage Cin
falls to 0.28 pF. The rectifier's Q drops to about 5 and the inductor takes about 9%, while the
rectifier alone converts about the same 11%. Even with a perfect match, the band rows would need
all of the 12.2% that the chain converts at tt, so they leave no room for mismatch.

A variant at minimum length with the same input capacitance (W = 40 um, L = 0.13 um, Cin
288 fF, the same 95 nH match) reaches 10.7% at ss_cold, against 10.1%, because its forward drop
at 200 uA and ss_cold is 0.61 V against 0.65 V. It leaks 150 nA at ff_hot, three times the
limit, against 40 nA. The |Vth| of the lv PMOS at ss_cold is 0.49 V near L = 0.25 um against
0.55 V at minimum length, so the longer channel keeps most of the halo gain and holds the leakage
row for 0.6 points at ss_cold.

## Fix

Attempt 4 closes the pce row at every corner with the leakage row met, but with 0.13 points of
margin at ss_cold. The band rows stay open with the figures above. The next step is a rectifier
with fewer, larger-swing stages or a lower reverse peak per device, and that changes the plan, so
it goes to review first.
