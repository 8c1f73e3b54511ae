# Housekeeping current at ff_hot

The iq row is judged at tt alone, but the shunt's off current at the fast, hot corner decides
whether the limiter steals the cold start's charge. We run the iq bench once at ff_hot outside
CI with `make iq-ffhot` (`signoff sim signoff/harvester.toml iq --corner ff_hot`). The figures
below come from that run on the schematic, with the cells as committed together with this page
and from the same bench run at tt beside them.

| Figure | tt | ff_hot |
|---|---|---|
| iq_ua, store at 1.2 V | 1.031 | 1.304 |
| shunt current at store = 1.2 V (nA) | 0.81 | 39.6 |
| shunt current at store = 1.1 V (nA) | 0.41 | 26.3 |
| shunt current at store = 1.0 V (nA) | 0.34 | 22.4 |

At ff_hot the shunt draws 22 nA at 1.0 V, almost all of it the off current of the 12 um
minimum-length device with its gate at gnd. That is under 3% of the 1 Mohm cold-start load at
the same level. At 30 mV below this corner's 1.22 V onset the current lies between the 26 and
40 nA measured at 1.1 and 1.2 V, above the 20 nA that we aimed for, so the shunt's width is
still open.
