# halo-uhf-rectifier datasheet

A UHF RF energy harvester for IHP SG13G2. It converts a 860 to 980 MHz tone from a 50 ohm antenna
into charge on a 200 pF on-chip store, which is the chip's only supply, holds that store near
1.23 V with a shunt limiter, and raises power-good near 1.10 V of store. The rectifier is a
three-stage Dickson pump of diode-connected lv PMOS, long enough for the halo implants to lower
their threshold, each in an n-well switched to the higher of its terminals. A Verilog-A model of
the whole harvester, fitted to the transistors at the typical corner, lets a system designer
hang any load and any external capacitor on the store.

## Features

The figures below are from the CI run of commit 0a0f17e, with every on-chip block extracted from
its drawn layout.

- 11.5 to 18.8% efficiency at -10 dBm delivered into 20 kohm, 953 MHz, over process and
  -20 to 85 C
- Cold start from an empty store to power-good in 8.2 to 13.7 us at -10 dBm available into
  1 Mohm, and in 1.5 to 2.0 us at 0 dBm with the store falling at most 0.4 mV afterwards
- Shunt limiter with a five-transistor OTA: the store peaks at 1.283 to 1.291 V when a 0 dBm
  carrier arrives, onset 1.212 V or more and 1 mA clamp 1.246 V or less over 30 mismatch
  samples at each corner, and 55 deg or more of phase margin
- Power-good with no trim: rise 1.088 to 1.129 V, hysteresis 0.191 V or more, over 30 mismatch
  samples at each corner
- 0.99 uA of housekeeping current at 1.2 V and tt, at most 1.28 uA over the corners
- Under 22 nA of rectifier leakage from a 1.2 V store at 85 C with the RF removed
- Drawn blocks: rectifier 28,960 um2, storage 148,162 um2 (200 pF), OTA 27,644 um2, power-good
  2,482 um2, divider 1,685 um2, bias 544 um2, shunt 42 um2
- Verilog-A model (OSDI) of the store's current against power, frequency and store voltage,
  within 0.62 of its tolerance of the extracted transistors into 100 kohm at the four compared
  powers (-20, -15, -10 and -5 dBm); the error is larger between -15 and -10 dBm, where the
  store reaches the clamp, which the comparison does not sample

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | input | 50 ohm antenna port, through the off-core series L of 49 nH |
| store | supply | storage node, 0 to 1.3 V, the chip's only supply; external capacitor and load here |
| pg | output | power-good, at store level while high |
| vref | input | 0.6 V reference, to gates only |
| ibias | input | 100 nA reference current, drawn from store into the bias mirror |
| gnd | supply | ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Carrier frequency | 860 | 953 | 980 | MHz |
| Available power at rf | -20 | | 0 | dBm |
| Temperature | -20 | 27 | 85 | C |
| vref | | 0.6 | | V |
| ibias | | 100 | | nA |
| Load on store | | | 1 | mA |

The corners are tt (typical, 27 C), ss_cold (slow devices, worst resistors, capacitors and
bipolars, -20 C) and ff_hot (fast devices, best-case passives, 85 C).

## Electrical characteristics

Every row of the specification and of the design's own, over the three corners and, where a row
asks for it, 30 mismatch samples at each. Typ is the tt figure (the mean over its samples), Min
and Max the extremes over every corner and sample. The figures come from the CI run of `.ci/run`
on a clean clone of commit 0a0f17e (8 cores, an empty HOME), and the table is typed out from its
values by `tools/results_table.py --datasheet`. Each row's last column says which netlists its
figure comes from.

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | From |
|---|---|---|---|---|---|---|---|---|
| PCE at -10 dBm delivered, 953 MHz, 20 kohm, match loss included, extracted rectifier | pce | 11.46 | 14.36 | 18.78 | % | ≥ 10 % | tt, ss_cold, ff_hot | extracted rectifier and storage; lmatch and wells as netlists |
| PCE at -10 dBm delivered, 953 MHz, 20 kohm (stretch, typical) | pce_stretch |  | 14.36 |  | % | ≥ 25 % | tt | extracted rectifier and storage; lmatch and wells as netlists |
| PCE against available power at -10 dBm, 880 MHz, 20 kohm, same match | band_880 |  | 12.69 |  | % | ≥ 12 % | tt | extracted rectifier and storage; lmatch and wells as netlists |
| PCE against available power at -10 dBm, 960 MHz, 20 kohm, same match | band_960 |  | 12.83 |  | % | ≥ 12 % | tt | extracted rectifier and storage; lmatch and wells as netlists |
| Storage node at -12 dBm delivered into 200 kohm, limiter, comparator and bias connected | vout_200k | 1.224 | 1.224 | 1.225 | V | ≥ 0.8 V | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Storage node peak at 0 dBm available into 1 Mohm | clamp_store | 1.283 | 1.289 | 1.291 | V | ≤ 1.3 V | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Largest peak voltage across any two terminals of any rectifier device at 0 dBm available | clamp_device | 1.081 | 1.142 | 1.186 | V | ≤ 1.5 V | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Rectifier reverse leakage from a 1.2 V storage node, RF removed, 85 C | leakage | 1.647 | 5.795 | 21.64 | nA | ≤ 50 nA | tt, ss_cold, ff_hot | extracted rectifier; lmatch and wells as netlists |
| Power-good rising threshold, storage node ramped from 0 V, untrimmed, with mismatch | pg_rise | 1.088 | 1.115 | 1.129 | V | ≥ 1 and ≤ 1.2 V | tt, ss_cold, ff_hot (90 samples) | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Power-good rising minus falling threshold, with mismatch | pg_hysteresis | 0.1911 | 0.2341 | 0.2494 | V | ≥ 0.1 V | tt, ss_cold, ff_hot (90 samples) | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Limiter, comparator, divider and bias current from a 1.2 V storage node | iq |  | 0.9864 |  | uA | ≤ 1.5 uA | tt | extracted bias, divider, ota, pgood, shunt and storage |
| Time from a -10 dBm available 953 MHz tone to power-good, storage from 0 V, 1 Mohm load | harvest | 8.24 | 10.94 | 13.65 | us | ≤ 100 us | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Storage node at the first power-good rise of that cold start | harvest_release_tt |  | 1.139 |  | V | ≥ 1 and ≤ 1.2 V | tt | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Phase margin of the limiter loop, worst over its shunt current range | limiter_pm | 55.33 | 61.58 | 70.51 | deg | ≥ 45 deg | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, shunt and storage |
| Worst model error into 100 kohm, -20 to -5 dBm available, over the larger of 10% and 30 mV | model_agreement |  | 0.6198 |  |  | ≤ 1 | tt | Verilog-A model against extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Shunt current at the end of the 0 dBm clamp run, so that the limiter and not a weak rectifier meets the clamp rows | shunt_end | 129 | 133.8 | 140.4 | uA | ≥ 10 uA | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Time from a 0 dBm available tone to power-good, storage from 0 V, 1 Mohm load, counted with store at least 1.0 V at the rise | harvest_0dbm | 1.464 | 1.729 | 1.967 | us | ≤ 100 us | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Fall of the storage node below its level at the first power-good rise, over the 10 us after it, in the 0 dBm cold start | cold0_sag | 0 | 0.1531 | 0.3454 | mV | ≤ 30 mV | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Storage node 10 us after the first power-good rise of the 0 dBm cold start | cold0_end | 1.228 | 1.228 | 1.234 | V | ≥ 1.2 V | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Largest 10 ns mean of the shunt current while the storage node is below 1.0 V in the 0 dBm cold start | cold0_rise_shunt | 0.1139 | 0.2709 | 0.9007 | uA | ≤ 5 uA | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Limiter, comparator, divider and bias current from a 1.2 V storage node at the extreme corners | iq_corners | 0.8754 |  | 1.276 | uA | ≤ 1.5 uA | ss_cold, ff_hot | extracted bias, divider, ota, pgood, shunt and storage |
| Storage node at the first power-good rise of the -10 dBm cold start | harvest_release | 1.115 |  | 1.132 | V | ≥ 1 and ≤ 1.2 V | ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Lowest rectifier well voltage at -10 dBm delivered; stands in for the kit's n-well diode, which the simulations leave out | well_min_pce | -0.04427 | -0.04427 | -0.04173 | V | ≥ -0.1 V | tt, ss_cold, ff_hot | extracted rectifier and storage; lmatch and wells as netlists |
| Lowest rectifier well voltage over the 0 dBm clamp run; stands in for the kit's n-well diode, which the simulations leave out | well_min_clamp | -0.2973 | -0.259 | -0.2095 | V | ≥ -0.1 V | tt, ss_cold, ff_hot | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| Storage level at 1 uA of shunt current, store stepped by a source, with mismatch | limiter_onset | 1.212 | 1.223 | 1.233 | V | ≥ 1.21 V | tt, ss_cold, ff_hot (90 samples) | extracted bias, divider, ota, shunt and storage |
| Storage level at 100 uA of shunt current, with mismatch; keeps 20 mV under the 0 dBm clamp for the turn-on overshoot | limiter_clamp100 | 1.218 | 1.228 | 1.238 | V | ≤ 1.245 V | tt, ss_cold, ff_hot (90 samples) | extracted bias, divider, ota, shunt and storage |
| Storage level at 1 mA of shunt current, with mismatch | limiter_clamp | 1.223 | 1.234 | 1.246 | V | ≤ 1.28 V | tt, ss_cold, ff_hot (90 samples) | extracted bias, divider, ota, shunt and storage |
| Start-up hold current at the limiter's onset, as a share of the OTA's tail current, with mismatch | limiter_hold_onset | 4.839e-06 | 0.006691 | 0.6792 | % | ≤ 1 % | tt, ss_cold, ff_hot (90 samples) | extracted bias, divider, ota, shunt and storage |

pce_stretch is a stretch row and gates nothing. well_min_clamp is unmet and stands in
`signoff/pending` with its three attempts (doc/notes/well-dip.md). clamp_store is met by 9 mV at
ff_hot; the same start at ff_hot with the crossing's low supply peaks at 1.2937 V with every
block extracted (`signoff/pending`, limiter_turn_on).

## Typical curves

Each curve names its run. The RF curves and the start-up curves are transistor runs made before
the housekeeping blocks were drawn, with the rectifier and the shunt extracted and every other
block on its schematic with estimated wire loads; they were not run again with every block
extracted. The charge times come from the model as fitted then.

The RF curves come from held-store runs of the whole harvester, each load's operating point
where the harvester's current meets its load line (`make datasheet-sweeps`, configuration
`extra/datasheet.toml`, method and every point in doc/notes/datasheet-sweeps.md). Five points
were checked against plain transients into the resistor and agree within 1.1 mV of store and
0.06 points of PCE.

### PCE against power

![PCE against power](pce_power.png)

953 MHz into 20 kohm at tt, ss_cold and ff_hot (`signoff sim extra/datasheet.toml pce_power
--corner C`), the solid curves against the available power and the dashed ones against the power
delivered into the port. At tt:

| Available (dBm) | -20 | -17.5 | -15 | -12.5 | -10 | -7.5 | -5 | -2.5 | 0 |
|---|---|---|---|---|---|---|---|---|---|
| Delivered (dBm) | -23.28 | -19.20 | -15.76 | -12.85 | -10.23 | -7.78 | -5.41 | -3.34 | -1.42 |
| Store (V) | 0.017 | 0.068 | 0.163 | 0.304 | 0.509 | 0.796 | 1.189 | 1.222 | 1.224 |
| PCE of available (%) | 0.14 | 1.30 | 4.20 | 8.24 | 12.97 | 17.83 | 22.36 | 13.28 | 7.49 |
| PCE of delivered (%) | 0.30 | 1.92 | 4.99 | 8.93 | 13.68 | 19.01 | 24.59 | 16.13 | 10.39 |

At -10 dBm available the whole harvester converts 10.89, 13.68 and 17.76% of the delivered
power at ss_cold, tt and ff_hot. PCE peaks near -5 dBm at every corner (20.3, 22.4 and 23.6% of
the available power), where the store reaches the limiter, which takes the surplus from there
on. At ss_cold and -20 dBm the store stays at 3 mV into 20 kohm. Every point of the three
corners is in doc/notes/datasheet-sweeps.md.

### PCE and s11 against frequency

![PCE and s11 against frequency](pce_frequency.png)

At tt, -10 dBm available into 20 kohm (`signoff sim extra/datasheet.toml pce_frequency --corner
tt`). PCE of the available power is 10.6% at 860 MHz, 12.4% at 880 MHz, 14.0% at 915 MHz, 13.0%
at 953 MHz, 12.5% at 960 MHz and 10.9% at 980 MHz. The match is centred near 920 MHz, with s11
at -21.3 dB at 930 MHz and -7.6 and -8.8 dB at the band's ends.

### Store against power

![store against available power](store_power.png)

At tt, 953 MHz (`signoff sim extra/datasheet.toml store_power --corner tt`), with the 20 kohm
curve from pce_power at tt. Into 1 Mohm the store passes power-good's rise near -15 dBm
(1.069 V), and from -12.5 dBm on every load of 200 kohm or more sits on the clamp. With the
store held, the clamp lies between 1.216 and 1.233 V at tt and rises with the carrier's power.
This is the static clamp; the peak when a 0 dBm carrier arrives is the clamp_store row's.

### Cold start at 0 dBm

![cold start at 0 dBm](coldstart_0dbm.png)

0 dBm available, 1 Mohm on the store, every node from 0 V, at each corner
(`make datasheet-runs`, `signoff sim extra/startup.toml startup0 --corner tt,ss_cold,ff_hot`,
doc/notes/datasheet-startup.md). Power-good rises after 1.56, 1.80 and 1.32 us at tt, ss_cold
and ff_hot, with the store at 1.08, 1.10 and 1.05 V, and the store never falls below that level
afterwards. The shunt stays off below 1.0 V of store (at most 0.64 uA in 10 ns means) and
catches the store at 1.231 to 1.247 V, then carries 134 to 142 uA. The store lies between
1.230 and 1.233 V at tt from 8 us on; at 12 us it is 1.236 V at ss_cold and 1.230 V at ff_hot.

### Power-good over mismatch

![power-good over mismatch](pgood_mismatch.png)

The store ramped from 0 to 1.25 V and back at 5 mV/us, 30 mismatch samples at tt
(`make datasheet-pgood`, `signoff sim signoff/harvester.toml pgood --corner tt --samples 30`).
The rise lies between 1.087 and 1.114 V (mean 1.099 V) and the fall between 0.889 and 0.907 V
(mean 0.898 V), with at least 0.187 V of hysteresis in every sample.

### Charging an external capacitor

![time to power-good](charge_time.png)

The model with 1 uF or 10 uF on the store, no other load, from 0 V to power-good, at 953 MHz
(`make datasheet-model`, `tools/charge_time.py`, from the fit of the model bench at tt on commit 54d4cf7). At
-16 dBm and below the store levels off under power-good's rise and pg never rises. At -15 dBm a 10 uF
store takes 2.9 s, at -10 dBm 0.40 s and at 0 dBm 0.079 s; 1 uF takes a tenth of that.

## Model

`model/harvester.va` gives the current into the store from the Dickson relation, a straight
line of current against the store's level at each power that falls to zero at the light-load
level, less the housekeeping current and the limiter's shunt, with the 200 pF of on-chip
storage. Power and frequency are instance parameters. Power-good is an output with the fitted
rise and fall. The equations are in doc/notes/model.md.

The model bench (`signoff sim signoff/harvester.toml model --corner tt`, a command bench in
every CI run) fits the parameters at tt from block runs with every on-chip block extracted,
then compares the model with the whole extracted harvester into 100 kohm. The CI run of commit
0a0f17e gave:

| Available power | Transistors (extracted cores) | Model | Tolerance (10% or 30 mV) |
|---|---|---|---|
| -20 dBm | 0.0695 V | 0.0639 V | 30 mV |
| -15 dBm | 0.5124 V | 0.5441 V | 51 mV |
| -10 dBm | 1.2250 V | 1.2261 V | 123 mV |
| -5 dBm | 1.2261 V | 1.2272 V | 123 mV |

Its worst error at these four compared powers is 0.62 of the tolerance (row model_agreement, at
most 1), at -15 dBm. The error is larger between -15 and -10 dBm, where the store reaches the
clamp, which the comparison does not sample. The fitted values are the model's defaults, so a
bare instance is the typical harvester. The fit covers -20 to -5 dBm and 880 to 980 MHz at tt.
Above -5 dBm the model extrapolates the Dickson line, which matters little since the limiter
holds the store there, and it knows neither the slow and fast corners, nor the temperature, nor
the ripple and the rectifier's own start-up of about a microsecond.

## Integration

### The model in ngspice

`make model` compiles `model/harvester.va` with OpenVAF into `build/model/harvester.osdi`.
ngspice loads it with `pre_osdi` in a `.control` section (or `osdi` in its start-up file), and
an instance takes the store, pg and gnd nodes:

```
harvester at -12 dBm and 915 MHz into a 10 uF store with a sensor load
.model hv harvester pav_dbm=-12 freq=915e6
N1 store pg 0 hv
Cext store 0 10u
Rload store 0 200k
.ic v(store)=0
.control
pre_osdi build/model/harvester.osdi
tran 1m 2 0 1m uic
.endc
.end
```

Any parameter of the fit can be overridden on the `.model` line; the bench's own card for the
last run is `build/signoff/harvester.sim.model/spec/model/tt/model_card.spice`.

### Bias and reference

The IP needs a 0.6 V reference at vref and a 100 nA current at ibias, both made elsewhere on the
same store. vref drives only gates (the limiter's OTA and power-good's comparator), and the
clamp and power-good levels scale with it. vref must come from a low source impedance: in the
benches it is a 0.6 V source, through 10 kohm in those of the clamp, the cold starts and the
limiter, and direct in the others. In the clamp bench's restart with vref through 1 Mohm (every
block extracted, a run outside CI), the store's rise coupled into vref, and a 0 dBm carrier
arriving on a charged store took the store above the 1.3 V of clamp_store. ibias is drawn from
store into a 2/10 um NMOS diode at 0.15 to 0.28 V, which the bias mirror copies into the OTA
(100 nA) and the comparator (200 nA). The reference must hold its current from a store of about
0.3 V so that power-good is defined during a cold start. In the benches ibias is a current from
store whose compliance takes it to zero as store falls toward the mirror's input
(`benches/sources.spice`).

### What the schematics leave out

- The rectifier's n-wells carry their junction capacitance to the substrate, not the kit's
  n-well diode, whose forward current is therefore not simulated. No well goes below -0.1 V in
  pce953, but in the first 10 ns of a 0 dBm cold start three wells go 0.21 to 0.30 V below gnd
  (row well_min_clamp, unmet).
- The match is a 49 nH inductor and 5.87 ohm (Q of 50 at 953 MHz) off the core, with no bond
  wire, pad or ESD structure at rf.
- Extraction is capacitance only, and the wiring between the blocks is not yet drawn: each
  block is extracted on its own and joined by ideal nets.
- No noise is simulated.

## Layout

Every on-chip block is drawn by a klayout.db script with the kit's PCells (`make layout`,
`make pictures`) and passes DRC and LVS in its own configuration (`signoff/NAME.toml`), from
the CI run of commit 0a0f17e:

![rectifier layout](rectifier_layout.png)

![shunt layout](shunt_layout.png)

![OTA layout](ota_layout.png)

![power-good layout](pgood_layout.png)

![bias layout](bias_layout.png)

![divider layout](divider_layout.png)

![storage layout](storage_layout.png)

| Block | Area | Wiring capacitance (extracted) |
|---|---|---|
| rectifier | 28,960 um2 | 301.9 fF |
| shunt | 42.0 um2 | 3.8 fF |
| OTA | 27,644 um2 | 401.6 fF |
| power-good | 2,482 um2 | 246.5 fF |
| bias mirror | 544 um2 | 26.8 fF |
| divider | 1,685 um2 | 157.5 fF |
| storage | 148,162 um2 | 618.4 fF |

The blocks are not yet placed as one macro. Their TopMetal1 covers 79.8% of their outlines,
above the kit's 70% global density (TM1.d), and their MIM is 95% of the kit's recommended
174,800 um2 a chip (MIM.gR); the chip around the macro must bring TopMetal1 under 70%.
