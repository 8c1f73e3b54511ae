# Housekeeping current at ff_hot

The iq row is judged at tt alone, but the shunt's off current at the fast, hot corner decides
whether the limiter steals the cold start's charge. We run the iq bench once at ff_hot outside
CI with `make iq-ffhot` (`signoff sim signoff/harvester.toml iq --corner ff_hot`), and at tt with
`signoff sim signoff/harvester.toml iq --corner tt --samples 0`. The figures below come from
those runs on the schematic, with every cell as committed with this page (tap_lim at 0.488 of
store, power-good's tail at 200 nA).

| Figure | tt | ff_hot |
|---|---|---|
| iq_ua, store at 1.2 V | 1.223 | 1.524 |
| shunt current at store = 1.2 V (nA) | 1.30 | 39.8 |
| shunt current at store = 1.1 V (nA) | 0.43 | 26.2 |
| shunt current at store = 1.0 V (nA) | 0.35 | 22.3 |

Before power-good's tail was doubled, the same runs gave 1.051 uA at tt and 1.321 uA at ff_hot.

At ff_hot the shunt draws 22 nA at 1.0 V, almost all of it the off current of the 12 um
minimum-length device with its gate at gnd. That is under 3% of the 1 Mohm cold-start load at
the same level. The limiter's onset at ff_hot is 1.227 V (limiter bench), so 1.2 V lies 27 mV
below it, and the shunt there carries 40 nA, the same as before the clamp moved 21 mV down. The
20 nA that we aimed for at 30 mV below the onset is still missed, so the shunt's width is still
open.
