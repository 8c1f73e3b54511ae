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

## Results

Every row of the specification and every own row of the design, from the CI run of `make check`
on a clean clone of commit c456f95 (8 cores, an empty HOME). All figures come from the schematic.
No block is drawn yet, so no row is on an extracted layout. The table is typed out by
`tools/results_table.py` from that run's `build/signoff/harvester/spec/values.csv`. The last
line of each of the three configurations is `SIGNOFF OPEN`, so the design is not signed off:
every item that is not met stands in `signoff/pending` with its reason. The rows below the
locked ones (from shunt_end on) are the design's own.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| pce | ≥ 10 % | 15.34 | 12.37 | 19.7 | schematic |
| pce_stretch | ≥ 25 % | 15.34 |  |  | schematic |
| band_880 | ≥ 12 % | 13.3 |  |  | schematic |
| band_960 | ≥ 12 % | 13.36 |  |  | schematic |
| vout_200k | ≥ 0.8 V | 1.231 | 1.236 | 1.228 | schematic |
| clamp_store | ≤ 1.3 V | 1.243 | 1.257 | 1.244 | schematic |
| clamp_device | ≤ 1.5 V | 1.091 | 1.145 | 1.027 | schematic |
| leakage | ≤ 50 nA | 5.799 | 1.648 | 21.66 | schematic |
| pg_rise | ≥ 1 and ≤ 1.2 V | 1.086 to 1.114 (30 samples) | 1.078 to 1.107 (30 samples) | 1.078 to 1.103 (30 samples) | schematic |
| pg_hysteresis | ≥ 0.1 V | 0.1882 (worst of 30 samples) | 0.1699 (worst of 30 samples) | 0.1731 (worst of 30 samples) | schematic |
| iq | ≤ 1.5 uA | 1.223 |  |  | schematic |
| harvest | ≤ 100 us | 10.35 | 12.5 | 8.32 | schematic |
| harvest_release_tt | ≥ 1 and ≤ 1.2 V | 1.117 |  |  | schematic |
| limiter_pm | ≥ 45 deg | 66.3 | 74.55 | 52.2 | schematic |
| model_agreement | ≤ 1 | no figure |  |  | not built |
| shunt_end | ≥ 10 uA | 114.5 | 115.5 | 117.6 | schematic |
| harvest_0dbm | ≤ 100 us | 2.34 | 2.74 | 2.02 | schematic |
| harvest_release | ≥ 1 and ≤ 1.2 V |  | 1.12 | 1.093 | schematic |
| well_min_pce | ≥ -0.1 V | -0.05346 | -0.05333 | -0.04868 | schematic |
| well_min_clamp | ≥ -0.1 V | -0.2596 | -0.2994 | -0.2089 | schematic |

The misses, in short. model_agreement has no model yet. pce_stretch is a stretch row, printed
and not gating: it needs a forward drop near 0.25 V, below the threshold of any lv PMOS of the
kit. well_min_clamp is missed for about ten nanoseconds at the start of the 0 dBm cold run,
before the coupling capacitors have charged; three attempts are in doc/notes/well-dip.md. The
pce and clamp_store rows of `signoff/rectifier.toml` and `signoff/shunt.toml` stay open until
the cores are drawn, and the same run met both there on the schematic. The clamp bench's cold
run also shows the store falling back from 1.21 V to 1.01 V at tt about 1 us after power-good
rises, with the shunt on while the OTA's pair has no headroom. The clamp rows are met, but that
item stands open in `signoff/pending` (doc/notes/limiter.md).

CI took 17 minutes in that run (1028 s, package installs and 101 Python tests included). The
harvester's configuration took 11 minutes, its spec check 645 s of it, and the rectifier's and
shunt's configurations, which repeat pce953 and clamp at their three corners, the rest. The run time of each bench in that run, one ngspice thread a run with
up to eight at once, is:

| Bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|
| pce953 | 178 | 213 | 127 |
| band880 | 91 | | |
| band960 | 99 | | |
| load200k | 374 | 376 | 336 |
| clamp | 154 | 116 | 144 |
| leakage | under 1 | under 1 | under 1 |
| pgood | 15 to 21 a sample, 90 samples, 1508 in all | | |
| iq | 1 | | |
| coldstart | 159 | 185 | 123 |
| coldstart0 | 38 | 46 | 32 |
| loop | 6 | 19 | 4 |

Most of the CPU goes to the 90 power-good samples and to load200k, whose 12 us settled runs let
the limiter settle at a few uA of shunt current (doc/notes/bench-runtime.md).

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
own rule check (`make rules`), and then `signoff run` on every configuration in `signoff/`, side
by side: the whole harvester (`harvester.toml`, kind models, with both cores extracted) and the
two drawn blocks (`rectifier.toml` and `shunt.toml`, kind analog, each with its DRC, LVS,
extraction and its own locked row). Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which CI prints first. One bench at one corner runs with
`make sim BENCH=pce953 CORNER=ss_cold`.

Longer runs are make targets outside CI, in their own configuration `extra/harvester.toml`:
`make -j4 crossings` (each block's bench at the crossings of the specification's ranges,
doc/crossings.md), `make -j3 limiter-benches` (the limiter's output-resistance, block and
second-state benches, doc/notes/limiter.md), `make match-sweep` (the shunt capacitance at rfin,
doc/notes/rf-efficiency.md) and `make iq-ffhot` (doc/iq_ff_hot.md).

Tools needed: `signoff` (the project's sign-off, installed on the machine; only a last line of
`SIGNOFF PASS` is signed off), ngspice 45 with the kit's OSDI models, KLayout 0.30 (its
`klayout` command draws the cores with the kit's PCells), Magic and Netgen (which signoff runs
for LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with
numpy, pytest and the `klayout` module (installed into `build/venv` by `make setup`), GNU make
and patch.

## How it works

The series inductor of the off-core match (49 nH) resonates with the drawn rectifier's own input
capacitance (0.58 to 0.59 pF, extracted) and lifts the antenna's 50 ohm to the rectifier's input
resistance of 2.3 to 2.7 kohm, which makes the network an L-section whose shunt arm is the rectifier itself. The
rectifier is a three-stage Dickson pump of six diode-connected lv PMOS of 88/0.5 um, each in its
own n-well with two well switches, with coupling capacitors that shrink toward the output and an
output loop capacitor across the last stage. It charges the 200 pF store, which supplies
everything else on the chip.

One rhigh divider of 25 units taps 0.60 and 0.488 of the store. The limiter's OTA compares the
lower tap with the 0.6 V reference and drives a shunt NMOS, so the store is held near 1.24 V. It
is Miller compensated, has a fast path that lifts the shunt gate on a sudden rise of the store,
and is held off during a cold start until about 1 us after power-good rises. Power-good compares
the upper tap with the same reference through a latch with cross-coupled loads, so it rises near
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
this design. Every figure is from the schematic.

| Figure | Wells on the anodes | Switched wells | Run |
|---|---|---|---|
| light-load level, -10 dBm available into 1 Mohm, tt | 1.073 V | 3.393 V | `signoff sim extra/harvester.toml lightload --corner tt` (the first cut's on a copy of the tree with its rectifier and match of commit e20be76) |
| store at 0 dBm available into 1 Mohm, tt | 0.86 V | 1.240 V, limiter carrying 114 uA | clamp bench, the first cut's CI run and this one (end of the restart) |
| leakage at 85 C, ff_hot | 40.3 nA | 21.7 nA | leakage bench, the first cut's CI run and this one |
| pce953 at ss_cold | 10.13 % | 12.37 % | pce953, the first cut's CI run and this one |

The light-load bench holds the match, rectifier and wells with a 10 pF store, which settles to
the same level twenty times faster than the 200 pF storage. With the ceiling gone the limiter
carries every strong signal, and the leakage freed by the switches went into longer and wider
diodes. The switches cost little: the rectifier alone converts 14.3% at ss_cold (pce953's
`pce_rect_pct`). One row of their own is missed. During the first ten nanoseconds of a 0 dBm
cold start, before the coupling capacitors have charged, the wells of M1, M3 and M5 go 0.21 to
0.30 V below gnd, against a floor of -0.1 V that stands in for the kit's n-well diode
(doc/notes/well-dip.md).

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
