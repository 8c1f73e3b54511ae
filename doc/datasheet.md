# halo-uhf-rectifier datasheet

A UHF RF energy harvester for IHP SG13G2. It converts a 860 to 980 MHz tone from a 50 ohm antenna
into charge on a 200 pF on-chip store, which is the chip's only supply, holds that store near
1.23 V with a shunt limiter, and raises power-good near 1.10 V of store. The rectifier is a
three-stage Dickson pump of diode-connected lv PMOS, long enough for the halo implants to lower
their threshold, each in an n-well switched to the higher of its terminals. A Verilog-A model of
the whole harvester, fitted to the transistors at the typical corner, lets a system designer
hang any load and any external capacitor on the store.

## Features

- 11.5 to 18.8% efficiency at -10 dBm delivered into 20 kohm, 953 MHz, over process and
  -20 to 85 C (extracted rectifier)
- Cold start from an empty store to power-good in 11 to 14 us at -10 dBm available into 1 Mohm
- Shunt limiter holding the store below 1.26 V at 0 dBm available, with 52 deg or more of
  phase margin
- Power-good with no trim: rise 1.08 to 1.12 V, hysteresis 0.17 V or more, over 30 mismatch
  samples at each corner
- 1.22 uA of housekeeping current at 1.2 V
- Under 22 nA of rectifier leakage from a 1.2 V store at 85 C with the RF removed
- Drawn rectifier core 28,960 um2, shunt 42 um2
- Verilog-A model (OSDI) of the store's current against power, frequency and store voltage,
  within 0.7 of its tolerance of the extracted transistors into 100 kohm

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

TABLE

## Typical curves

CURVES

## Model

`model/harvester.va` gives the current into the store from the Dickson relation, a straight
line of current against the store's level at each power that falls to zero at the light-load
level, less the housekeeping current and the limiter's shunt, with the 200 pF of on-chip
storage. Power and frequency are instance parameters. Power-good is an output with the fitted
rise and fall. The equations are in doc/notes/model.md.

The model bench (`signoff sim signoff/harvester.toml model --corner tt`, a command bench in
every CI run) fits the parameters at tt from block runs with the rectifier and the shunt
extracted, then compares the model with the whole extracted harvester into 100 kohm. The run of
commit dd884a8 gave:

| Available power | Transistors (extracted cores) | Model | Tolerance (10% or 30 mV) |
|---|---|---|---|
| -20 dBm | 0.0696 V | 0.0630 V | 30 mV |
| -15 dBm | 0.5130 V | 0.5428 V | 51 mV |
| -10 dBm | 1.2261 V | 1.2275 V | 123 mV |
| -5 dBm | 1.2268 V | 1.2276 V | 123 mV |

Its worst error is 0.58 of the tolerance (row model_agreement, at most 1). The fitted values are
the model's defaults, so a bare instance is the typical harvester. The fit covers -20 to -5 dBm
and 880 to 980 MHz at tt. Above -5 dBm the model extrapolates the Dickson line, which matters
little since the limiter holds the store there, and it knows neither the slow and fast corners,
nor the temperature, nor the ripple and the rectifier's own start-up of about a microsecond.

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
same store. vref drives only gates (the limiter's OTA and power-good's comparator), so a
high-impedance reference serves, but the clamp and power-good levels scale with it. ibias is
drawn from store into a 2/10 um NMOS diode at 0.15 to 0.28 V, which the bias mirror copies into
the OTA (100 nA) and the comparator (200 nA). The reference must hold its current from a store
of about 0.3 V so that power-good is defined during a cold start. In the benches vref is an
ideal 0.6 V source and ibias a current from store whose compliance takes it to zero as store
falls toward the mirror's input (`benches/sources.spice`).

### What the schematics leave out

- The rectifier's n-wells carry their junction capacitance to the substrate, not the kit's
  n-well diode, whose forward current is therefore not simulated. No well goes below -0.1 V in
  pce953, but in the first 10 ns of a 0 dBm cold start three wells go 0.21 to 0.30 V below gnd
  (row well_min_clamp, unmet).
- The match is a 49 nH inductor and 5.87 ohm (Q of 50 at 953 MHz) off the core, with no bond
  wire, pad or ESD structure at rf.
- Extraction is capacitance only. The blocks that are not drawn (divider, OTA, power-good,
  bias, storage) carry estimated wire loads of 5 fF a node.
- No noise is simulated.
- After a 0 dBm cold start the store falls back to about 1.0 V when the limiter's start-up hold
  lets go, and climbs back to the clamp over some 50 us (`doc/coldstart_0dbm.png`, pending item
  limiter_release_collapse). pg stays high through it.

## Layout

Both cores are drawn by klayout.db scripts with the kit's PCells (`make layout`, `make pictures`)
and pass DRC and LVS in their own configurations (`signoff/rectifier.toml`,
`signoff/shunt.toml`).

![rectifier layout](rectifier_layout.png)

![shunt layout](shunt_layout.png)

| Core | Area | Wiring capacitance (extracted) |
|---|---|---|
| rectifier | 28,960 um2 | 301.9 fF |
| shunt | 42.0 um2 | 3.8 fF |
