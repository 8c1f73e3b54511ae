# halo-uhf-rectifier

A UHF RF energy harvester for IHP SG13G2. It takes a 953 MHz tone from a 50 ohm antenna port,
stores its energy on a 200 pF on-chip node that is the chip's only supply, holds that node below
1.3 V, and signals power-good when it may be used. The rectifier is a three-stage Dickson pump
of diode-connected PMOS longer than minimum, whose lower threshold comes from the process's halo
implants, and each diode's n-well is switched to whichever of its terminals is higher.

```
 rf ──[lmatch]── rfin ──[rectifier]── store ──┬─────────┬──────────┬──────────────┐
 50 ohm                  │ w1..w6             [storage] [divider]   [shunt]        [pgood]── pg
                      [wells]                 200 pF     │ tap_lim ─[ota]─ gate ─┘  │
                                                         └ tap_pg ─────────────────┘
 vref (0.6 V) ── ota, pgood            ibias (100 nA) ──[bias]── ota, pgood
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, operating conditions,
electrical characteristics over the corners, the curves, the Verilog-A model of the whole
harvester and how to use it in a system simulation.

## Results

Every row of the specification and every own row of the design, from the CI run of `.ci/run` on
a clean clone of commit 0a0f17e (8 cores, an empty HOME, `CI=true`), which ran `make check`.
Every on-chip block (rectifier, shunt, OTA, power-good, divider, bias mirror and storage) is
simulated as extracted from its drawn layout (capacitance only) in every bench that holds it;
the off-core match (lmatch) and the wells' junction capacitance (wells) are netlists. The table
is typed out by `tools/results_table.py` from that run's
`build/signoff/harvester/spec/values.csv`, and its last column names the extracted blocks and
the netlists that each row's bench held. The harvester's configuration ends `SIGNOFF OPEN`, so
the design is not signed off: every item that is not met stands in `signoff/pending` with its
reason. The rows below the locked ones (from shunt_end on) are the design's own.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| pce | ≥ 10 % | 14.36 | 11.46 | 18.78 | extracted rectifier and storage; lmatch and wells as netlists |
| pce_stretch | ≥ 25 % | 14.36 |  |  | extracted rectifier and storage; lmatch and wells as netlists |
| band_880 | ≥ 12 % | 12.69 |  |  | extracted rectifier and storage; lmatch and wells as netlists |
| band_960 | ≥ 12 % | 12.83 |  |  | extracted rectifier and storage; lmatch and wells as netlists |
| vout_200k | ≥ 0.8 V | 1.224 | 1.225 | 1.225 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| clamp_store | ≤ 1.3 V | 1.289 | 1.283 | 1.291 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| clamp_device | ≤ 1.5 V | 1.142 | 1.186 | 1.081 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| leakage | ≤ 50 nA | 5.795 | 1.647 | 21.64 | extracted rectifier; lmatch and wells as netlists |
| pg_rise | ≥ 1 and ≤ 1.2 V | 1.102 to 1.129 (30 samples) | 1.089 to 1.121 (30 samples) | 1.088 to 1.109 (30 samples) | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| pg_hysteresis | ≥ 0.1 V | 0.2171 (worst of 30 samples) | 0.1911 (worst of 30 samples) | 0.1914 (worst of 30 samples) | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| iq | ≤ 1.5 uA | 0.9864 |  |  | extracted bias, divider, ota, pgood, shunt and storage |
| harvest | ≤ 100 us | 10.94 | 13.65 | 8.24 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| harvest_release_tt | ≥ 1 and ≤ 1.2 V | 1.139 |  |  | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| limiter_pm | ≥ 45 deg | 61.58 | 70.51 | 55.33 | extracted bias, divider, ota, pgood, shunt and storage |
| model_agreement | ≤ 1 | 0.6198 |  |  | Verilog-A model against extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| shunt_end | ≥ 10 uA | 133.8 | 129 | 140.4 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| harvest_0dbm | ≤ 100 us | 1.729 | 1.967 | 1.464 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| cold0_sag | ≤ 30 mV | 0.1531 | 0.3454 | 0 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| cold0_end | ≥ 1.2 V | 1.228 | 1.234 | 1.228 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| cold0_rise_shunt | ≤ 5 uA | 0.2709 | 0.1139 | 0.9007 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| iq_corners | ≤ 1.5 uA |  | 0.8754 | 1.276 | extracted bias, divider, ota, pgood, shunt and storage |
| harvest_release | ≥ 1 and ≤ 1.2 V |  | 1.132 | 1.115 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| well_min_pce | ≥ -0.1 V | -0.04427 | -0.04173 | -0.04187 | extracted rectifier and storage; lmatch and wells as netlists |
| well_min_clamp | ≥ -0.1 V | -0.259 | -0.2973 | -0.2095 | extracted bias, divider, ota, pgood, rectifier, shunt and storage; lmatch and wells as netlists |
| limiter_onset | ≥ 1.21 V | 1.213 (worst of 30 samples) | 1.215 (worst of 30 samples) | 1.212 (worst of 30 samples) | extracted bias, divider, ota, shunt and storage |
| limiter_clamp100 | ≤ 1.245 V | 1.237 (worst of 30 samples) | 1.237 (worst of 30 samples) | 1.238 (worst of 30 samples) | extracted bias, divider, ota, shunt and storage |
| limiter_clamp | ≤ 1.28 V | 1.242 (worst of 30 samples) | 1.241 (worst of 30 samples) | 1.246 (worst of 30 samples) | extracted bias, divider, ota, shunt and storage |
| limiter_hold_onset | ≤ 1 % | 0.01162 (worst of 30 samples) | 2.197e-05 (worst of 30 samples) | 0.6792 (worst of 30 samples) | extracted bias, divider, ota, shunt and storage |

The drawn cores' own configurations both ended `SIGNOFF PASS` in the same run, with zero DRC
errors, an LVS match and their rows met on the extracted core:

| Configuration | Row | tt | ss_cold | ff_hot | Area | Wiring capacitance |
|---|---|---|---|---|---|---|
| `signoff/rectifier.toml` | pce ≥ 10 % | 14.36 | 11.46 | 18.78 | 28,960 um2 | 301.9 fF |
| `signoff/shunt.toml` | clamp_store ≤ 1.3 V | 1.284 | 1.274 | 1.275 | 42.0 um2 | 3.8 fF |
| `signoff/ota.toml` | limiter_onset ≥ 1.21 V | 1.215 (worst of 30) | 1.217 (worst of 30) | 1.214 (worst of 30) | 27,644 um2 | 401.6 fF |
|  | limiter_pm ≥ 45 deg | 61.93 | 71.01 | 55.57 |  |  |
| `signoff/bias.toml` | pg_ratio ≥ 2 and ≤ 2.45 x | 2.249 | 2.204 | 2.232 | 544 um2 | 26.8 fF |
| `signoff/pgood.toml` | pg_rise ≥ 1 and ≤ 1.2 V | 1.105 | 1.109 | 1.069 | 2,482 um2 | 246.5 fF |
| `signoff/divider.toml` | tap_lim_ratio ≥ 0.484 and ≤ 0.4938 V/V | 0.4889 | 0.4889 | 0.4889 | 1,685 um2 | 157.5 fF |
|  | tap_pg_ratio ≥ 0.594 and ≤ 0.606 V/V | 0.6 | 0.6 | 0.6 |  |  |
| `signoff/storage.toml` | capacitance_tt ≥ 197 and ≤ 203 pF | 201 |  |  | 148,162 um2 | 618.4 fF |
|  | capacitance_ss_cold ≥ 216.7 and ≤ 223.3 pF |  | 221 |  |  |  |
|  | capacitance_ff_hot ≥ 177.3 and ≤ 182.7 pF |  |  | 181.1 |  |  |

The area and wiring capacitance are signoff's `CELL.area_um2` and `CELL.wiring_fF`. In each
block's configuration only that block is extracted and the rest of its bench is schematic, which
is why the shunt's clamp figures and the OTA's onset differ from the harvester's. The OTA's
onset row holds 30 mismatch samples at each corner. In the same run every planted fault was
caught: in the harvester the divider-tap fault (the limiter's tap moved from 22 to 23 of the
divider's 45 units in the cell and the drawing) by the iq row, 1610 uA at tt in the patched
copy, and the wells-to-ground fault, redrawn, by the leakage row; in the divider's own
configuration the same tap fault by its tap_lim_ratio row and a tap_pg moved by one unit
(divider_pg_tap) by its tap_pg_ratio row; and by LVS the rectifier's lost strap, a pair of OTA
input fingers drawn on the wrong side (ota_pair_finger), the bias mirror's nb_pg drain drawn on
the reference (bias_finger), a cross-coupled unit of power-good drawn as a diode
(pgood_load_unit) and a storage unit left floating (storage_unit). In the CI run before it, on
commit 5f91e99, divider_pg_tap was not judged: its copy's `make layout` failed in the kit's PCell
library, whose temporary file another configuration's drawing had removed at the same moment,
and `make layout` now draws with a temporary folder of its own in each tree. That run gave the
same table except vout_200k at ff_hot (1.223 V).

The misses and thin margins, in short. pce_stretch is a stretch row, printed and not gating: it
needs a forward drop near 0.25 V, below the threshold of any lv PMOS of the kit. well_min_clamp
is missed for about ten nanoseconds at the start of the 0 dBm cold run, before the coupling
capacitors have charged; three attempts are in doc/notes/well-dip.md. clamp_store is met with
9 to 17 mV to spare: when a 0 dBm carrier arrives on a store at 1.18 V, the limiter's turn-on
takes about 110 ns and the store overshoots the onset by some 70 mV. The same start at ff_hot
with the crossing's low supply (rfremove at ff_hot_low) peaks at 1.2937 V with every block
extracted and at 1.2992 V on the schematic; the item stands in `signoff/pending` as
limiter_turn_on. limiter_onset keeps 2 mV over its 1.21 V at the worst of 30 samples at tt and
ff_hot. iq at tt is 0.99 uA, over the plan's budget of 0.85 uA and under the 1.5 uA row. At
ss_cold the operating points of iq and of 25 of the 30 pgood samples converged only by ngspice's
transient fallback, as signoff notes; iq reads its current after 300 us of settling and pgood
starts from a store of zero, and their waveforms were not examined further.

The waveforms of the CI run of e77b29a were read for the rows whose figures moved when the
blocks were drawn. In the clamp bench's restart the store peaks at 1.283 to 1.291 V about 0.2 us
after the carrier arrives and ends at 1.259 to 1.274 V with the shunt carrying 129 to 140 uA of
excess at the three corners. In the 0 dBm cold start pg stays under 45 mV while the store is
below 1.0 V, and rises at 1.111 to 1.163 V of store.

The housekeeping current of the iq row, block by block, from the zero-volt source in each
block's store lead (`benches/iq.sp`, its log in the same CI run), with the store at 1.2 V:

| Block | tt (nA) | ss_cold (nA) | ff_hot (nA) |
|---|---|---|---|
| reference current (ibias) | 100.0 | 100.0 | 100.0 |
| divider | 298.4 | 214.7 | 454.8 |
| OTA (bias leg and tail) | 246.6 | 237.4 | 257.5 |
| power-good (comparator and latch) | 339.9 | 323.2 | 362.0 |
| shunt | 1.5 | 0.004 | 97.6 |
| power-good's load (an inverter) | 0.05 | 0.001 | 4.2 |
| storage | 0.0 | 0.05 | 0.0 |
| bias mirror | 0 | 0 | 0 |
| iq | 986.4 | 875.4 | 1276.1 |

The bias mirror's input is the reference current itself, so its lead carries nothing of its own.
At ff_hot the shunt takes 97.6 nA at 1.2 V, 21 mV below the limiter's onset, where the OTA has
begun to lift its gate; at 1.0 V it takes its own off current, 22.9 nA.

The CI run of 0a0f17e took 28 min 1 s, package installs, drawing, the Python tests and the eight
configurations side by side included. Each configuration's checks took, from its report.json
(`python3 tools/run_times.py build/signoff/*`, which also prints the table below):

| Configuration | lock (s) | spec (s) | faults (s) | drc (s) | lvs (s) | pex (s) |
|---|---|---|---|---|---|---|
| harvester | 0 | 1581 | 43 |  |  |  |
| rectifier | 0 | 652 | 26 | 32 | 2 | 2 |
| shunt | 0 | 472 |  | 30 | 1 | 1 |
| ota | 0 | 55 | 37 | 31 | 1 | 1 |
| bias | 0 | 2 | 48 | 31 | 1 | 1 |
| pgood | 0 | 36 | 48 | 30 | 1 | 1 |
| divider | 0 | 2 | 51 | 32 | 1 | 1 |
| storage | 0 | 4 | 50 | 37 | 3 | 3 |

The time of each bench and corner, one ngspice thread a run, from the run folders' file times
(a bench with mismatch samples gives their sum, their count and the range of one):

| Configuration | Bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|---|
| harvester | band880 | 437 |  |  |
| harvester | band960 | 434 |  |  |
| harvester | clamp | 375 | 398 | 358 |
| harvester | coldstart | 441 | 543 | 337 |
| harvester | coldstart0 | 564 | 570 | 553 |
| harvester | iq | 23 | 28 | 25 |
| harvester | limstatic | 32 (30 samples, 1 to 1 each) | 31 (30 samples, 1 to 1 each) | 30 (30 samples, 1 to 1 each) |
| harvester | load200k | 735 | 949 | 1015 |
| harvester | loop | 3 | 4 | 4 |
| harvester | model | 521 |  |  |
| harvester | pce953 | 620 | 615 | 624 |
| harvester | pgood | 455 (30 samples, 14 to 19 each) | 521 (30 samples, 14 to 20 each) | 422 (30 samples, 13 to 16 each) |
| rectifier | pce953 | 650 | 617 | 618 |
| shunt | clamp | 394 | 472 | 451 |
| ota | limstatic | 168 (30 samples, 3 to 14 each) | 98 (30 samples, 2 to 5 each) | 79 (30 samples, 2 to 3 each) |
| ota | loop | 10 | 9 | 10 |
| bias | bias | 1 | 1 | 1 |
| pgood | pgood_ramp | 33 | 33 | 32 |
| divider | divider | 1 | 1 | 1 |
| storage | storage | 1 | 1 | 1 |

No single run passed 20 minutes: load200k at ff_hot, the longest, took 1015 s. The run times
with every block extracted, and what was changed in the benches to keep them, are in
doc/notes/bench-runtime.md.

## Running it

On a fresh machine with the tools below, set up and run the main job (a cold start at tt):

```
make setup
make coldstart
```

The tests, which CI runs as `bash .ci/run`:

```
make check
```

`make check` draws the seven on-chip blocks from their scripts (`make layout`), runs the Python
tests and the own rule check (`make rules`), compiles the Verilog-A model (`make model`), and
then `signoff run` on every configuration in `signoff/`, side by side: the whole harvester
(`harvester.toml`, kind models, with every on-chip block extracted) and the seven drawn blocks
(`rectifier.toml`, `shunt.toml`, `ota.toml`, `bias.toml`, `pgood.toml`, `divider.toml` and
`storage.toml`, kind analog, each with its DRC, LVS, extraction and its own rows). Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which CI prints first. One bench at one corner runs with
`make sim BENCH=pce953 CORNER=ss_cold`.

Longer runs are make targets outside CI, in their own configuration `extra/harvester.toml`:
`make -j4 crossings` (each block's bench at the crossings of the specification's ranges,
doc/crossings.md), `make -j3 limiter-benches` (the limiter's output-resistance, block and
second-state benches, doc/notes/limiter.md), `make match-sweep` (the shunt capacitance at rfin,
doc/notes/rf-efficiency.md) and `make iq-ffhot` (doc/iq_ff_hot.md). The datasheet's curves
come from `make datasheet-sweeps` and `make datasheet-plots` (the RF sweeps, in
`extra/datasheet.toml`), `make datasheet-runs` and `make datasheet-figures` (the cold start and
power-good, in `extra/startup.toml`) and `make datasheet-model` (the model bench at tt and the
charge times from its fit), each recorded in doc/datasheet.md.

Tools needed: `signoff` (the project's sign-off, installed on the machine; only a last line of
`SIGNOFF PASS` is signed off), ngspice 45 with the kit's OSDI models, KLayout 0.30 (its
`klayout` command draws the cores with the kit's PCells), Magic and Netgen (which signoff runs
for LVS and extraction), OpenVAF (which compiles the model), the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy, pytest, matplotlib and the `klayout` module
(installed into `build/venv` by `make setup`), GNU make and patch.

## How it works

The series inductor of the off-core match (49 nH) resonates with the drawn rectifier's own input
capacitance (0.58 to 0.59 pF, extracted) and lifts the antenna's 50 ohm to the rectifier's input
resistance of 2.3 to 2.7 kohm, which makes the network an L-section whose shunt arm is the rectifier itself. The
rectifier is a three-stage Dickson pump of six diode-connected lv PMOS of 88/0.5 um, each in its
own n-well with two well switches, with coupling capacitors that shrink toward the output and an
output loop capacitor across the last stage. It charges the 200 pF store, which supplies
everything else on the chip.

One rhigh divider of 45 identical units of about 89 kohm taps 0.600 (27 units) and 0.489 (22 units)
of the store. The limiter is a five-transistor OTA with a PMOS pair and a 100 nA tail, which
compares the lower tap with the 0.6 V reference and drives a shunt NMOS, so the store is held
near 1.24 V. It is Miller compensated (1 pF, 2 Mohm). A start-up hold keeps the shunt gate low
while the pair has no headroom, below about 0.9 V of store, and lets go once the pair conducts,
never on power-good. A turn-on capacitor feeds the pair's common source with its share of a
rise of store, which the pair steers into the gate above the onset, and draws nothing at rest.
When a 0 dBm carrier arrives on a store at 1.18 V, the gate reaches 90% of its level 108 ns
after the tap passes the reference (rfremove bench, schematic, ff_hot), and the store peaks
61 to 78 mV above the onset (doc/crossings.md, doc/notes/limiter.md). Power-good compares the
upper tap with the same reference through a latch with cross-coupled loads, so it rises near
1.10 V and falls near 0.89 V when the store falls slowly, as on the power-good bench's 10 mV/us
ramp (1.088 to 1.129 V and 0.873 to 0.902 V over 30 samples at each corner, every block
extracted, CI run of 14319cd); a store that falls fast, as under a large load on the 200 pF
alone, takes pg low at a lower level.
A capacitor from the store carries its output up with a fast rise, so pg stays low while the
store climbs, and a boost that is on only while the latch flips releases pg within tens of ns.
A mirror copies the 100 nA reference into the OTA and the comparator.

### The halo effect

SG13G2's halo implants raise the threshold of short devices, so a PMOS longer than minimum
turns on at a lower gate voltage. The halo bench (`signoff sim signoff/harvester.toml halo
--corner CORNER`, schematic) gives:

| Corner | abs(Vth) at L = 0.13 um | abs(Vth) at L = 0.5 um |
|---|---|---|
| tt, 27 C | 448 mV | 385 mV |
| ss, -20 C | 552 mV | 456 mV |
| ff, 85 C | 333 mV | 298 mV |

For the same forward current the longer diode needs a smaller W/L and leaks less when reversed.
At the first cut's length of 0.25 um the diodes kept most of the halo drop at half the gate area
of L = 0.5 um. Once the switched wells (below) had removed the junction part of the leakage, the
length went to 0.5 um: at equal leakage it gains three points of rectifier efficiency over
0.25 um, while 0.7 um gains only 0.2 more for a quarter more input capacitance
(doc/notes/rectifier-sizing.md).

### Switched wells

A diode-connected PMOS with its well fixed on its anode has its p+ drain forward biased to the
well by the whole reverse voltage. Past about 0.7 V that junction returns the charge the stage
has just pumped, and the first cut's light-load output could not rise much above 1 V. Each diode
now shares its well with two small PMOS: one ties the well to the anode while the diode
conducts, the other ties it to the cathode while the diode blocks. Nothing in the well is then
forward biased by more than a few hundred millivolts.

The table compares the first cut (wells on the anodes, 28/0.25 um diodes, 95 nH match) with
this design as it stood before its cores were drawn, with a 63 nH match. Every figure is from
the schematic.

| Figure | Wells on the anodes | Switched wells | Run |
|---|---|---|---|
| light-load level, -10 dBm available into 1 Mohm, tt | 1.073 V | 3.393 V | `signoff sim extra/harvester.toml lightload --corner tt` (the first cut's on a copy of the tree with its rectifier and match of commit e20be76) |
| store at 0 dBm available into 1 Mohm, tt | 0.86 V | 1.240 V, limiter carrying 114 uA | clamp bench, the first cut's CI run and the CI run of c456f95 (end of the restart) |
| leakage at 85 C, ff_hot | 40.3 nA | 21.7 nA | leakage bench, the first cut's CI run and the CI run of c456f95 |
| pce953 at ss_cold | 10.13 % | 12.37 % | pce953, the first cut's CI run and the CI run of c456f95 |

The light-load bench holds the match, rectifier and wells with a 10 pF store, which settles to
the same level twenty times faster than the 200 pF storage. With the ceiling gone the limiter
carries every strong signal, and the leakage freed by the switches went into longer and wider
diodes. The switches cost little: the rectifier alone converts 14.3% at ss_cold on the
schematic and 13.7% extracted (pce953's `pce_rect_pct`). One row of their own is missed. During the first ten nanoseconds of a 0 dBm
cold start, before the coupling capacitors have charged, the wells of M1, M3 and M5 go 0.21 to
0.30 V below gnd, against a floor of -0.1 V that stands in for the kit's n-well diode
(doc/notes/well-dip.md).

### The drawn blocks

Every on-chip block is drawn by a short klayout.db script with the kit's PCells (`make layout`,
then `make pictures` for the images below), and signoff extracts it with Magic for every bench. The rectifier's six stages sit in a row in pairs, under the coupling capacitor
that drives each pair's shared node, with every second stage upside down so that neighbouring
rows join without a crossing. The hold and loop capacitors lie below the row, and the coupling
capacitors' lower plates join a Metal5 bar that carries rfin. The shunt is six 2 um fingers in
a substrate-tie ring, with its drain and source metal sized for 0.78 mA at the kit's current
density.

The housekeeping blocks are drawn for matching. The OTA's input pair is one row of 0.4/2 um
fingers, 20 for M1 and 22 for M2 (the designed 10% offset, exact), in a symmetric order with an
off finger at each end, and its mirror is ABBA between two off fingers, each of those in its own
diffusion and wholly on gnd. Its hold and turn-on sit beside the pair, away from the mirror, and
the hold's pull-downs return through their own port, `hold`, which the top level ties to gnd
and limstatic reads through a zero-volt source. Power-good's pair, diode loads and
cross-coupled loads are each one common-centroid row of unit fingers with dummies at the ends,
and the 9.5 ratio is 19 units against 2 of 0.5/0.5 um. The bias mirror is one row of 2/10 um
fingers, off, reference, nb_pg, nb_pg, nb_ota, off. The divider's 45 rhigh units stand side by
side with a dummy at each end, and both taps leave from unit ends. The storage is 40 cap_cmim
units of 57.74 um square, their top plates joined on TopMetal1. Each block's netlist shows its
units and dummies as instances of their own, and none carries an estimated wire load any more.
`make rules` measures LU.b and the wide-metal spacing on every block (`layout/rules.py`), and
`tests/test_layout_matching.py` checks that the OTA pair's and power-good's cross-coupled orders
share their centroids.

![rectifier layout](doc/rectifier_layout.png)

![shunt layout](doc/shunt_layout.png)

![OTA layout](doc/ota_layout.png)

![power-good layout](doc/pgood_layout.png)

![bias layout](doc/bias_layout.png)

![divider layout](doc/divider_layout.png)

![storage layout](doc/storage_layout.png)

Drawing added 101 fF from rfin to gnd, most of it the coupling capacitors' lower plates over the
substrate, so the match went from 63 to 49 nH to keep both band rows. The extracted wiring
capacitance of every node, and the failures met while drawing, are in each block's note in
doc/notes (rectifier-layout.md, shunt-layout.md, ota-layout.md, pgood-layout.md,
bias-layout.md, divider-layout.md and storage-layout.md). Two of those failures changed the
cells: the OTA's mirror off fingers leaked from d1 at 85 C and lowered the onset by 3 mV until
they got their own diffusion, and power-good's node c, which had relied on its 20 fF estimated
load to stay low in a 0 dBm cold start, has a drawn 20 fF capacitor of its own.

### The model

`model/harvester.va` is the harvester seen from its store, for system simulation: the Dickson
relation of the rectifier with a fitted gain, forward drop and output resistance, the match's
response, the housekeeping current, the limiter's clamp and power-good. The model bench, one
command bench at tt in every CI run (`measure/modelbench.py`), fits it from held-store runs of
the RF path and ramp and staircase runs of the housekeeping blocks, then compares it with the
whole extracted harvester into 100 kohm at -20, -15, -10 and -5 dBm. Its worst error at those four
powers is 0.62 of the tolerance in the CI run of commit 0a0f17e (doc/notes/model.md); its use
is in doc/datasheet.md.

### What the schematics leave out

The rectifier's n-wells carry their junction capacitance to the substrate in the `wells` cell, as
the kit's `cparasitic` sized from the drawn well (39 fF each), not as the kit's
`ddnwpsub` diode. signoff refuses `ddnwpsub` by name, and ngspice 45 stops on its corner diode
once a well is forward biased past 0.255 V at tt and 0.18 V at ff and 85 C. The forward current
that this leaves out is held negligible by the own rows `well_min_pce` and `well_min_clamp` (no
well below -0.1 V). The reverse current is checked by `tests/test_well_junction.py` (0.023 nA at
ff and 85 C, against 21.7 nA of leakage). The tool row stands in `signoff/pending`. Every on-chip block is simulated extracted; the match
is off the core and the wells cell holds only the wells' junction capacitance, so neither has a
layout. The seven blocks' TopMetal1 covers 79.8% of their outlines, over the kit's 70% global
density (TM1.d), a chip-level rule that is not run on a block; it stands in `signoff/pending`
for the core's floorplan.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | input | 50 ohm antenna port, through the off-core series L |
| store | supply | storage node, 0 to 1.3 V, the chip's only supply |
| pg | output | power-good, high from about 1.10 V of store until it falls to about 0.89 V on a slowly falling store, lower on a fast fall |
| vref | input | 0.6 V reference |
| ibias | input | 100 nA reference current, drawn from store |
| gnd | supply | ground and substrate |
