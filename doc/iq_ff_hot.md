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

## Each block's share

The iq bench has a zero-volt source in the store lead of every block, the bench's reference and
the pg load, and `measure/iq.py` prints each lead's mean over the same window as iq_ua. It fails
unless the shares add up to the drawn current within 1 nA. The runs below are
`signoff sim signoff/harvester.toml iq --corner tt,ss_cold,ff_hot --samples 0 -j 2` at commit
719c098, with the extracted shunt and every other block on its schematic (9 s in all).

| Share (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA (iq_ota_na) | 500.2 | 456.5 | 568.1 |
| power-good (iq_pgood_na) | 347.6 | 322.4 | 393.6 |
| divider (iq_divider_na) | 274.0 | 197.1 | 417.9 |
| reference (iq_reference_na) | 100.0 | 100.0 | 100.0 |
| shunt (iq_shunt_na) | 1.3 | 0.01 | 39.8 |
| pg load (iq_load_na) | 0.05 | 0.001 | 4.25 |
| storage (iq_storage_na) | 0.000 | 0.05 | -0.001 |
| bias mirror (iq_bias_na) | 0 | 0 | 0 |
| iq_ua (uA) | 1.223 | 1.076 | 1.524 |

The bias mirror's store lead carries nothing, since its reference current comes in through
ibias from the reference, which is counted on its own. The OTA takes 41% of the total at tt and
the divider grows most with the corner, by 53% from tt to ff_hot. iq_corners holds iq_ua to the
same 1.5 uA at ss_cold and ff_hot, and is missed at ff_hot by 24 nA.
