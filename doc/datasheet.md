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

MODEL

## Integration

INTEGRATION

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
