# halo-uhf-rectifier

A UHF RF energy harvester for IHP SG13G2. It takes a 953 MHz tone from a 50 ohm antenna port,
stores its energy on a 200 pF on-chip node that is the chip's only supply, holds that node below
1.3 V, and signals power-good when it may be used. The rectifier is a three-stage Dickson pump
of diode-connected PMOS longer than minimum, whose lower threshold comes from the process's halo
implants.

```
 rf ──[lmatch]── rfin ──[rectifier]── store ──┬─────────┬──────────┬──────────────┐
 50 ohm                                       [storage] [divider]   [shunt]        [pgood]── pg
                                              200 pF     │ tap_lim ─[ota]─ gate ─┘  │
                                                         └ tap_pg ─────────────────┘
 vref (0.6 V) ── ota, pgood            ibias (100 nA) ──[bias]── ota, pgood
```

## Results

Every row of the specification, from the CI run of `make check` on a clean clone of the
commit that added this table (8 cores). All figures come from the schematic. No block is drawn
yet, so no row is on an extracted layout. The table is typed out by `tools/results_table.py`
from that run's `build/signoff/harvester/spec/values.csv`, and from the printed figures of runs whose row
failed at another corner. The last line of that run is `SIGNOFF OPEN`, so the design is not
signed off: every miss below is listed with its reason in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| pce | ≥ 10 % | 12.22 | 10.13 | 14.11 | schematic |
| pce_stretch | ≥ 25 % | 12.22 |  |  | schematic |
| band_880 | ≥ 12 % | 4.893 |  |  | schematic |
| band_960 | ≥ 12 % | 8.54 |  |  | schematic |
| vout_200k | ≥ 0.8 V | 1.012 | 1.023 | 0.9619 | schematic |
| clamp_store | ≤ 1.3 V | 0.8633 | 0.8764 | 0.8251 | schematic |
| clamp_device | ≤ 1.5 V | 0.8915 | 0.9551 | 0.8036 | schematic |
| leakage | ≤ 50 nA | 10.72 | 2.828 | 40.32 | schematic |
| pg_rise | ≥ 1 and ≤ 1.2 V | 1.032 to 1.041 (30 samples) | 1.022 to 1.032 (30 samples) | 1.032 to 1.042 (30 samples) | schematic |
| pg_hysteresis | ≥ 0.1 V | 0.1927 (worst of 30 samples) | 0.1734 (worst of 30 samples) | 0.196 (worst of 30 samples) | schematic |
| iq | ≤ 1.5 uA | 1.031 |  |  | schematic |
| harvest | ≤ 100 us | 18.84 | 19.27 | no figure | schematic |
| harvest_release_tt | ≥ 1 and ≤ 1.2 V | 1.05 |  |  | schematic |
| limiter_pm | ≥ 45 deg | 77.97 | 78.32 | 53.94 | schematic |
| model_agreement | ≤ 1 | no figure |  |  | not built |

The misses, in short. The band rows are far from 12%, because the chain converts only about
12% of the delivered power at tt and the narrow match loses more off its centre
(doc/notes/rf-efficiency.md). At ff_hot a cold start ends at 1.017 V after 110 us, just
below power-good's 1.037 V rise there, so harvest prints no time. The pce row is met on the
schematic but is judged on the extracted rectifier once it is drawn. The clamp rows are met
only because the store settles at 0.83 to 0.88 V at 0 dBm and never reaches the limiter
(doc/notes/strong-signal.md). The model and its bench are not built yet.

Run time of each bench at tt in the same run, one ngspice thread a run:

| Bench | Seconds |
|---|---|
| pce953 | 43 |
| band880 | 26 |
| band960 | 27 |
| load200k | 290 |
| clamp | 333 |
| leakage | 1 |
| pgood | 5 a sample, 90 samples |
| iq | 1 |
| coldstart | 174 |
| loop | 5 |

The cold start at ff_hot runs to its 110 us end and takes about 18 minutes, which sets the
length of the whole run (24 minutes on 8 cores, pytest included).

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

`make check` runs the Python tests and then `signoff run signoff/harvester.toml`, the project's
sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which CI prints first. One bench at one corner runs
with `make sim BENCH=pce953 CORNER=ss_cold`.

Tools needed: `signoff` (the project's sign-off, installed on the machine), ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy and pytest (installed into `build/venv` by
`make setup`), GNU make and patch.

## How it works

The series inductor of the off-core match resonates with the rectifier's input capacitance and
lifts the antenna's 50 ohm to the rectifier's input resistance of 2 to 3 kohm. The rectifier is
a three-stage Dickson pump of six diode-connected lv PMOS, each in its own n-well tied to its
source, with coupling capacitors that shrink toward the output and an output loop capacitor
across the last stage. It charges the 200 pF store, which supplies everything else on the chip.

One rhigh divider of 25 units taps 0.64 and 0.48 of the store. The limiter's OTA compares the
lower tap with the 0.6 V reference and drives a shunt NMOS, so the store is held near 1.25 V.
It is Miller compensated, has a fast pull-up for a sudden rise of the store, and is held off
during a cold start until power-good rises. Power-good compares the upper tap with the same
reference through a latch with cross-coupled loads, so it rises near 1.04 V and falls near
0.84 V, and its output stage keeps pg low from an empty store. The rise sits below the plan's
1.1 V because the store levels off near 1.06 V in a -10 dBm cold start at tt
(doc/notes/pg-threshold.md). A mirror copies the 100 nA reference
into the OTA and the comparator.

### The halo effect

SG13G2's halo implants raise the threshold of short devices, so a PMOS longer than minimum
turns on at a lower gate voltage. The rectifier's diodes are 0.25 um long (28 um wide in four
fingers), where most of that drop is already there at half the gate area of a 0.5 um device.
The halo bench (`signoff sim signoff/harvester.toml halo --corner CORNER`, schematic) gives:

| Corner | abs(Vth) at L = 0.13 um | abs(Vth) at L = 0.25 um |
|---|---|---|
| tt, 27 C | 448 mV | 411 mV |
| ss, -20 C | 552 mV | 486 mV |

For the same forward current the longer diode needs a smaller W/L, and so it leaks less when
reversed. At the same input capacitance (282 fF against 288 fF) and the same 95 nH match, a
rectifier of 40/0.13 um diodes gave a pce953 of 10.73% at ss_cold against 10.13% for the
28/0.25 um design, but it leaks 150 nA at ff_hot and 85 C against 40 nA, three times the 50 nA
limit. Both figures come from schematic runs of pce953 at ss_cold, the minimum-length one on a
copy of the tree with only the diode sizes changed, and the leakage of that copy from an
operating point of the six diodes at 85 C. The forward drop at 20 uA is 0.491 V for the design
and 0.500 V for the short diode at ss_cold (a DC sweep of one device). The length is therefore
what holds the leakage row, at a cost of 0.6 points of efficiency at ss_cold.

### What the schematics leave out

The rectifier's n-wells carry their junction capacitance to the substrate as the kit's
`cparasitic`, not as the kit's `ddnwpsub` diode. signoff does not take `ddnwpsub` as a kit
device, and ngspice 45 stops on its corner diode once a well is forward biased past 0.255 V,
which the wells of M2, M4 and M6 are on every cycle. The reverse current that this leaves out is
checked by `tests/test_well_junction.py` (0.012 nA at ff_hot and 85 C, against 40 nA of
leakage), and the row stands in `signoff/pending` with a `tool:` reason. Every block also
carries estimated wire loads of 5 fF a node, to be replaced by extraction once it is drawn.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | input | 50 ohm antenna port, through the off-core series L |
| store | supply | storage node, 0 to 1.3 V, the chip's only supply |
| pg | output | power-good, high from about 1.04 V of store until it falls to about 0.84 V |
| vref | input | 0.6 V reference |
| ibias | input | 100 nA reference current, drawn from store |
| gnd | supply | ground and substrate |
