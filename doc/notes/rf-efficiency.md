# RF chain efficiency short of its rows

## What failed

The first cut of the RF chain meets the pce row at tt and ff_hot but not at ss_cold, and misses
both band rows. Three sizings were run through `pce953` (-10 dBm delivered, 953 MHz, 20 kohm),
each with the series L retuned to the rectifier's input at ss_cold.

| Attempt | Diodes (W/L, um) | Coupling caps | Match | pce953 tt | pce953 ss_cold | leakage ff_hot, 85 C |
|---|---|---|---|---|---|---|
| 1 | 40/0.5 | 3.0, 2.6, 2.4 pF | 50 nH | about 10 % (never settled in 6 us) | not run | not run |
| 2 | 80/0.5 | 6.1, 5.4, 4.7 pF | 30 nH | 10.2 % | 7.96 % | 66 nA |
| 3 | 48/0.5 | 6.1, 5.4, 4.7 pF | 46 nH | 10.4 % | 8.55 % | 40 nA |

Attempt 3 is the design. It gives 12.4% at ff_hot. The band rows, on available power at tt, are
9.1% at 960 MHz and 7.0% at 880 MHz.

## Cause

The diodes need close to 0.5 V of forward drop to carry the load current in the short part of
each cycle where they conduct, so the rectifier alone converts 11 to 13% at these levels. The
reverse peak per device, two input peaks less a forward drop, then sits at 0.7 to 0.77 V. That
is where the drain to well junction of a device with its well on the anode starts to conduct,
and wider devices that would lower the drop add input capacitance. With Cin of 0.6 pF at
Rp = 3.4 kohm the rectifier's own Q is about 12, above the 8 that an L-section needs, so the
Q = 50 inductor loses about 20% of the delivered power. The band rows cannot pass while the
chain converts 10.4% of the delivered power at tt, even with a perfect match.

A variant at minimum length with the same input capacitance (W = 110 um, L = 0.13 um, Cin
579 fF) reaches 10.6% at ss_cold, against 8.55%, because at equal capacitance its forward drop at
200 uA is 0.55 V against 0.64 V. It leaks 404 nA at ff_hot, eight times the limit, against 40 nA.
The long channel is what holds the leakage row, and it costs two points at ss_cold.

## Fix

None yet. The rows stay open with the figures above. The next step is a rectifier with fewer,
larger-swing stages or a lower reverse peak per device, and that changes the plan, so it goes to
review first.
