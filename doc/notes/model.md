# The Verilog-A model and its bench

`model/harvester.va` is the harvester seen from its store: a current into the store that depends
on the available power, the carrier's frequency and the store's own voltage, less what the
housekeeping blocks and the limiter's shunt take, and the 200 pF of on-chip storage. Power-good is
an output with the fitted rise and fall. OpenVAF compiles it (`make model`, into
`build/model/harvester.osdi`), and ngspice loads it as an OSDI device.

## Equations

| Part | Relation |
|---|---|
| drive at the rectifier | vpeak = gain sqrt(P) / sqrt(1 + q^2 (f/f0 - f0/f)^2) |
| forward drop of one diode | vd_P = max(vd + vdslope ln(P / 1 mW), 0) |
| light-load level | voc = 2N (vpeak - vd_P), N = 3 |
| output resistance | rout = rpump f0/f + rdiode (1 mW / P)^kdiode |
| rectifier current | irect = vknee / rout softplus((voc - V) / vknee), vknee = 20 mV |
| housekeeping | ihouse = ghk V + ihk (1 + tanh((V - von) / vhk)) / 2 |
| shunt | ishunt = gclamp vsoft softplus((V - vclamp) / vsoft) |
| store | I(store) = ihouse + ishunt - irect + cstore dV/dt |

The rectifier part is the Dickson relation, with a straight line of current against the store's
level at each power that falls to zero at the light-load level. A fixed forward drop fitted the
open-circuit level within 2% from -10 to -5 dBm but put it 0.09 V low at -20 dBm and 0.10 V high
at -15 dBm, where the diodes run in weak inversion. A drop that grows with the log of the power,
as a diode's drop grows with the log of its current, fits all four powers within 0.07 V.

## The fit

The model bench (`signoff sim signoff/harvester.toml model --corner tt`, a command bench that runs
`measure/modelbench.py`) fits every parameter at its corner from block runs that it does not
compare against, through the cells that signoff gives it (rectifier and shunt extracted):

| Run | Deck | Parameters |
|---|---|---|
| match, rectifier and wells, store held at two levels at each of -20, -15, -10 and -5 dBm | `benches/model_rectifier.spice` | gain, vd, vdslope, rpump, rdiode, kdiode |
| the same at 880 and 980 MHz, -10 dBm, one level | `benches/model_rectifier.spice` | f0, q |
| divider, bias, OTA, shunt and power-good on a store ramp to 1.2 V and back | `benches/model_house.spice` | ghk, ihk, von, vhk, vrise, vfall |
| the same with the storage, fed a staircase of 5 uA to 1 mA | `benches/model_clamp.spice` | vclamp, gclamp, vsoft |

The held levels (0.05 and 0.25 V at -20 dBm, 0.1 and 0.7 V at -15 dBm, 0.1 and 1.0 V above)
span the levels that the store reaches at each power. The current is averaged over whole carrier
cycles: a window of 476.5 cycles read up to 20% off at -20 dBm, from the half cycle of the
capacitive current through the holding source.

## Agreement

The same bench then runs the whole harvester into 100 kohm at each power, the store starting near
its level and the shunt's gate near where it regulates, and reads the level from three windows
0.6 us apart in runs of 2 us. The 100 kohm load alone bounds the store's time constant at 22 us,
so what the last step would leave at that time constant bounds the estimate. A run whose bound
is over half the tolerance starts another. The model is run into the same load at its operating
point.

The model bench at tt in the CI runs of commits 5f91e99 and 0a0f17e (`signoff run
signoff/harvester.toml` on a clean clone, every on-chip block extracted) gave, alike in both, err_ratio = 0.620 (row model_agreement):

| Available power | Transistors into 100 kohm | Model | Tolerance | Error over tolerance |
|---|---|---|---|---|
| -20 dBm | 0.0695 V | 0.0639 V | 30 mV | 0.19 |
| -15 dBm | 0.5124 V | 0.5441 V | 51 mV | 0.62 |
| -10 dBm | 1.2250 V | 1.2261 V | 123 mV | 0.01 |
| -5 dBm | 1.2261 V | 1.2272 V | 123 mV | 0.01 |

The error at -15 dBm is, as before, the open-circuit level's misfit there, which through rout
and the load moves the level by some 30 mV. At -10 and -5 dBm the store sits on the limiter,
whose fitted level is 1.2286 V.

The fitted parameters of that run, which are also the model's defaults:

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| gain | 84.15 V/sqrt(W) | ghk | 0.596 uA/V |
| f0 | 904.4 MHz | ihk | 0.287 uA |
| q | 3.35 | von | 0.335 V |
| vd | 0.308 V | vhk | 0.1 V |
| vdslope | 26.2 mV | vclamp | 1.2286 V |
| rpump | 96.1 kohm | gclamp | 0.176 S |
| rdiode | 82 ohm | vsoft | 1.13 mV |
| kdiode | 1.83 | vrise, vfall | 1.113 V, 0.887 V |

With the housekeeping blocks extracted the fit puts the bias branches' onset at 0.335 V, inside
the grid that `fit_housekeeping` searches (0 to 0.8 V); with them on their schematics (the CI
run of commit 2c951c5) it sat on the grid's end at 0.8 V. The RF parameters round to that
run's values, since the RF fits' benches hold only the rectifier path and the storage. The clamp's
gclamp is 19 times lower and its vsoft 3.2 times wider than the first cut's fit (3.34 S and
0.35 mV); the cause was not traced.

The light-load levels, where the rectifier's current falls to zero, are 0.41, 1.30, 3.33 and
6.79 V at -20, -15, -10 and -5 dBm. Above about 1.23 V the limiter takes whatever the rectifier
gives beyond the load.

## The divider-tap fault

`tests/faults/divider_tap.patch` takes the limiter's tap one unit toward store (23 of the
divider's 45 units above gnd instead of 22). signoff's [[fault]] entry judges it on the iq row
alone. In the CI run of commit 5f91e99, the divider drawn and the patch moving its drawn tap too,
the patched copy gave iq_ua = 1610 at tt (1529 in that of 2c951c5), against at most
1.5 uA, since the limiter then pulls the 1.2 V supply of that bench down through its shunt. The
model bench was not run on the patched copy with the rebuilt limiter. With the first cut's
limiter and divider (a tap at 13 of 25 units instead of 12.2) it fitted the clamp at 1.1525 V
instead of 1.2284 V and followed the slip with an err_ratio of 0.574.

## Failures met

- The clamp read on a ramp of store at 5 mV/us came out at 1.2515 V, 25 mV above where the
  limiter holds the store with RF on, since the Miller-compensated loop lags the ramp. A ramp of
  0.5 mV/us through the clamp, pushed by a source behind 10 ohm, then drove the shunt to 5 mA and
  the store back down, so the clamp is now read from a staircase of current into the store, as a
  rectifier feeds it.
- The housekeeping current had first a form ghk V + ihk (1 - exp(-V / vhk)), which no positive
  pair fits: the bias branches are off below about 0.2 V and the current rises through zero
  slope. A tanh turn-on fits.
- The whole harvester's first run at -10 and -5 dBm started with the limiter at rest; the store
  rose to 1.25 V before the shunt took over, and the three windows then read a decay toward
  1.12 V. The runs now start with the shunt's gate near its regulating level, and a restart takes
  the gate from where the last run left it.
- ngspice prints 'singular matrix' for the divider's nodes in the first operating point of the
  pinned start and solves it by gmin stepping. The bench passes that warning only when the log
  also says that the stepping completed.
