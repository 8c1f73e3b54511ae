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
a clean clone of commit 2c951c5 (8 cores, an empty HOME, `CI=true`), which ran `make check`. The
rectifier and the shunt are simulated as extracted from their drawn layouts (capacitance only) in
every bench that holds them, and every other block (divider, OTA, power-good, bias, storage,
wells, match) as its schematic. The table is typed out by `tools/results_table.py` from that
run's `build/signoff/harvester/spec/values.csv`, and its last column names the extracted cores
that each row's bench simulated. The harvester's configuration ends `SIGNOFF OPEN`, so the design
is not signed off: every item that is not met stands in `signoff/pending` with its reason. The
rows below the locked ones (from shunt_end on) are the design's own.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| pce | ≥ 10 % | 14.36 | 11.46 | 18.78 | extracted rectifier, other blocks schematic |
| pce_stretch | ≥ 25 % | 14.36 |  |  | extracted rectifier, other blocks schematic |
| band_880 | ≥ 12 % | 12.69 |  |  | extracted rectifier, other blocks schematic |
| band_960 | ≥ 12 % | 12.83 |  |  | extracted rectifier, other blocks schematic |
| vout_200k | ≥ 0.8 V | 1.225 | 1.226 | 1.226 | extracted rectifier and shunt, other blocks schematic |
| clamp_store | ≤ 1.3 V | 1.293 | 1.284 | 1.291 | extracted rectifier and shunt, other blocks schematic |
| clamp_device | ≤ 1.5 V | 1.143 | 1.187 | 1.081 | extracted rectifier and shunt, other blocks schematic |
| leakage | ≤ 50 nA | 5.795 | 1.647 | 21.64 | extracted rectifier, other blocks schematic |
| pg_rise | ≥ 1 and ≤ 1.2 V | 1.087 to 1.114 (30 samples) | 1.078 to 1.107 (30 samples) | 1.079 to 1.103 (30 samples) | extracted rectifier and shunt, other blocks schematic |
| pg_hysteresis | ≥ 0.1 V | 0.1865 (worst of 30 samples) | 0.1681 (worst of 30 samples) | 0.1724 (worst of 30 samples) | extracted rectifier and shunt, other blocks schematic |
| iq | ≤ 1.5 uA | 0.994 |  |  | extracted shunt, other blocks schematic |
| harvest | ≤ 100 us | 10.42 | 13.19 | 8 | extracted rectifier and shunt, other blocks schematic |
| harvest_release_tt | ≥ 1 and ≤ 1.2 V | 1.11 |  |  | extracted rectifier and shunt, other blocks schematic |
| limiter_pm | ≥ 45 deg | 63.14 | 72.25 | 56.17 | extracted shunt, other blocks schematic |
| model_agreement | ≤ 1 | 0.6851 |  |  | Verilog-A model against extracted rectifier and shunt, other blocks schematic |
| shunt_end | ≥ 10 uA | 135.1 | 131.3 | 140.9 | extracted rectifier and shunt, other blocks schematic |
| harvest_0dbm | ≤ 100 us | 1.615 | 1.852 | 1.364 | extracted rectifier and shunt, other blocks schematic |
| cold0_sag | ≤ 30 mV | 0 | 0 | 0 | extracted rectifier and shunt, other blocks schematic |
| cold0_end | ≥ 1.2 V | 1.23 | 1.236 | 1.229 | extracted rectifier and shunt, other blocks schematic |
| cold0_rise_shunt | ≤ 5 uA | 0.2815 | 0.1373 | 0.6475 | extracted rectifier and shunt, other blocks schematic |
| iq_corners | ≤ 1.5 uA |  | 0.8744 | 1.308 | extracted shunt, other blocks schematic |
| harvest_release | ≥ 1 and ≤ 1.2 V |  | 1.108 | 1.09 | extracted rectifier and shunt, other blocks schematic |
| well_min_pce | ≥ -0.1 V | -0.04428 | -0.04173 | -0.04187 | extracted rectifier, other blocks schematic |
| well_min_clamp | ≥ -0.1 V | -0.2589 | -0.2972 | -0.2095 | extracted rectifier and shunt, other blocks schematic |
| limiter_onset | ≥ 1.21 V | 1.215 (worst of 30 samples) | 1.217 (worst of 30 samples) | 1.213 (worst of 30 samples) | extracted shunt, other blocks schematic |
| limiter_clamp100 | ≤ 1.245 V | 1.237 (worst of 30 samples) | 1.238 (worst of 30 samples) | 1.238 (worst of 30 samples) | extracted shunt, other blocks schematic |
| limiter_clamp | ≤ 1.28 V | 1.244 (worst of 30 samples) | 1.243 (worst of 30 samples) | 1.246 (worst of 30 samples) | extracted shunt, other blocks schematic |
| limiter_hold_onset | ≤ 1 % | 0.01261 (worst of 30 samples) | 2.546e-05 (worst of 30 samples) | 0.7196 (worst of 30 samples) | extracted shunt, other blocks schematic |

The drawn cores' own configurations both ended `SIGNOFF PASS` in the same run, with zero DRC
errors, an LVS match and their rows met on the extracted core:

| Configuration | Row | tt | ss_cold | ff_hot | Area | Wiring capacitance |
|---|---|---|---|---|---|---|
| `signoff/rectifier.toml` | pce ≥ 10 % | 14.36 | 11.46 | 18.78 | 28,960 um2 | 301.9 fF |
| `signoff/shunt.toml` | clamp_store ≤ 1.3 V | 1.296 | 1.286 | 1.295 | 42.0 um2 | 3.8 fF |

The area and wiring capacitance are signoff's `CELL.area_um2` and `CELL.wiring_fF`. In the
shunt's configuration the rest of the harvester, the rectifier included, is schematic, which is
why its clamp figures differ from the harvester's. In the same run the harvester's two faults
were caught: the divider-tap fault, which moves the limiter's tap from 22 to 23 of the divider's
45 units, by the iq row (1529 uA at tt in the patched copy), and the wells-to-ground fault,
redrawn, by the leakage row. The rectifier's lost-strap fault was caught by its LVS.

The misses and thin margins, in short. pce_stretch is a stretch row, printed and not gating: it
needs a forward drop near 0.25 V, below the threshold of any lv PMOS of the kit. well_min_clamp
is missed for about ten nanoseconds at the start of the 0 dBm cold run, before the coupling
capacitors have charged; three attempts are in doc/notes/well-dip.md. clamp_store is met with
7 mV to spare at tt: when a 0 dBm carrier arrives on a store at 1.18 V, the limiter's turn-on
takes about 110 ns and the store overshoots the onset by some 70 mV. On the schematic rectifier
at ff_hot the same start peaks 0.8 mV under the limit (doc/crossings.md); the item stands in
`signoff/pending` as limiter_turn_on. iq at tt is 0.99 uA, over the plan's budget of 0.85 uA and
under the 1.5 uA row. At ss_cold the operating points of five benches (clamp, load200k, loop, iq
and 22 of the 30 pgood samples) converged only by ngspice's transient fallback, as signoff notes.
Of these, the clamp bench's restart was read and starts at 1.1806 V with the gate at gnd, as
meant, and in load200k only the first search run is affected, not the settled run that gives
the figure; the others were not examined.

The housekeeping current of the iq row, block by block, from the zero-volt source in each
block's store lead (`benches/iq.sp`, its log in the same CI run), with the store at 1.2 V:

| Block | tt (nA) | ss_cold (nA) | ff_hot (nA) |
|---|---|---|---|
| reference current (ibias) | 100.0 | 100.0 | 100.0 |
| divider | 298.4 | 214.7 | 454.8 |
| OTA (bias leg and tail) | 246.5 | 237.3 | 256.0 |
| power-good (comparator and latch) | 347.6 | 322.3 | 393.3 |
| shunt | 1.5 | 0.004 | 99.6 |
| power-good's load (an inverter) | 0.05 | 0.001 | 4.2 |
| storage | 0.0 | 0.05 | 0.0 |
| bias mirror | 0 | 0 | 0 |
| iq | 994.0 | 874.4 | 1308.1 |

The bias mirror's input is the reference current itself, so its lead carries nothing of its own.
At ff_hot the shunt takes 99.6 nA at 1.2 V, 21 mV below the limiter's onset, where the OTA has
begun to lift its gate; at 1.0 V it takes its own off current, 22.9 nA.

The CI run took 26 min 37 s, package installs, drawing, the Python tests and the three
configurations side by side included; the harvester's spec check took 1529 s and its faults 9 s
(report.json). A second CI run, on commit fe419c9 (the model's defaults refitted and the
documents brought up to date), gave the same table to the last digit in 25 min 40 s. The run
time of each bench in the run of 2c951c5, one ngspice thread a run, read from the
run folders' file times, is:

| Bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|
| pce953 | 648 | 630 | 636 |
| pce953 (rectifier configuration) | 630 | 670 | 628 |
| band880 | 435 | | |
| band960 | 454 | | |
| load200k | 1058 | 1106 | 963 |
| clamp | 234 | 266 | 172 |
| clamp (shunt configuration) | 215 | 235 | 189 |
| leakage | under 1 | under 1 | under 1 |
| pgood, 30 samples | 27 to 38 a sample, 942 in all | 28 to 36, 936 | 27 to 30, 840 |
| limstatic, 30 samples | under 1 a sample | under 1 | under 1 |
| iq | 7 | 10 | 8 |
| coldstart | 246 | 325 | 187 |
| coldstart0 | 349 | 353 | 344 |
| loop | 1 | 7 | 1 |
| model (command bench, tt) | 341 | | |

No single run passed 20 minutes: load200k at ss_cold, the longest, took
18 min 26 s. The extracted rectifier is simulated finger by finger, 60 transistors against the
schematic's 18, which makes every RF bench two to three times slower than on the schematic
(doc/notes/bench-runtime.md, doc/notes/rectifier-layout.md).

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

`make check` draws both cores from their scripts (`make layout`), runs the Python tests and the
own rule check (`make rules`), compiles the Verilog-A model (`make model`), and then
`signoff run` on every configuration in `signoff/`, side by side: the whole harvester (`harvester.toml`, kind models, with both cores extracted) and the
two drawn blocks (`rectifier.toml` and `shunt.toml`, kind analog, each with its DRC, LVS,
extraction and its own locked row). Only a last line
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
1.10 V and falls near 0.91 V. A capacitor from the store carries its output up with a fast rise,
so pg stays low while the store climbs, and a boost that is on only while the latch flips
releases pg within tens of ns. A mirror copies the 100 nA reference into the OTA and the
comparator.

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

### The drawn cores

The rectifier and the shunt are drawn by short klayout.db scripts with the kit's PCells
(`make layout`, then `make pictures` for the images below), and signoff extracts them with Magic
for every bench. The rectifier's six stages sit in a row in pairs, under the coupling capacitor
that drives each pair's shared node, with every second stage upside down so that neighbouring
rows join without a crossing. The hold and loop capacitors lie below the row, and the coupling
capacitors' lower plates join a Metal5 bar that carries rfin. The shunt is six 2 um fingers in
a substrate-tie ring, with its drain and source metal sized for 0.78 mA at the kit's current
density. `make rules` measures LU.b and the wide-metal spacing on both (`layout/rules.py`).

![rectifier layout](doc/rectifier_layout.png)

![shunt layout](doc/shunt_layout.png)

Drawing added 101 fF from rfin to gnd, most of it the coupling capacitors' lower plates over the
substrate, so the match went from 63 to 49 nH to keep both band rows. The extracted wiring
capacitance of every node, and the failures met while drawing, are in
doc/notes/rectifier-layout.md and doc/notes/shunt-layout.md.

### The model

`model/harvester.va` is the harvester seen from its store, for system simulation: the Dickson
relation of the rectifier with a fitted gain, forward drop and output resistance, the match's
response, the housekeeping current, the limiter's clamp and power-good. The model bench, one
command bench at tt in every CI run (`measure/modelbench.py`), fits it from held-store runs of
the RF path and ramp and staircase runs of the housekeeping blocks, then compares it with the
whole extracted harvester into 100 kohm at -20, -15, -10 and -5 dBm. Its worst error is 0.69 of
the tolerance (doc/notes/model.md); its use is in doc/datasheet.md.

### What the schematics leave out

The rectifier's n-wells carry their junction capacitance to the substrate in the `wells` cell, as
the kit's `cparasitic` sized from the drawn well (39 fF each), not as the kit's
`ddnwpsub` diode. signoff refuses `ddnwpsub` by name, and ngspice 45 stops on its corner diode
once a well is forward biased past 0.255 V at tt and 0.18 V at ff and 85 C. The forward current
that this leaves out is held negligible by the own rows `well_min_pce` and `well_min_clamp` (no
well below -0.1 V). The reverse current is checked by `tests/test_well_junction.py` (0.023 nA at
ff and 85 C, against 21.7 nA of leakage). The tool row stands in `signoff/pending`. The blocks that are not drawn carry estimated wire
loads of 5 fF a node; the rectifier and the shunt are simulated extracted instead.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | input | 50 ohm antenna port, through the off-core series L |
| store | supply | storage node, 0 to 1.3 V, the chip's only supply |
| pg | output | power-good, high from about 1.10 V of store until it falls to about 0.91 V |
| vref | input | 0.6 V reference |
| ibias | input | 100 nA reference current, drawn from store |
| gnd | supply | ground and substrate |
