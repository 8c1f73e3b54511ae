# halo-uhf-rectifier

A UHF RF energy harvester for IHP SG13G2. It takes a 953 MHz tone from a 50 ohm antenna port,
stores its energy on a 200 pF on-chip node that is the chip's only supply, holds that node below
1.3 V, and signals power-good when it may be used. The rectifier is a three-stage Dickson pump
of long diode-connected PMOS, whose lower threshold comes from the process's halo implants.

```
 rf ──[lmatch]── rfin ──[rectifier]── store ──┬─────────┬──────────┬──────────────┐
 50 ohm                                       [storage] [divider]   [shunt]        [pgood]── pg
                                              200 pF     │ tap_lim ─[ota]─ gate ─┘  │
                                                         └ tap_pg ─────────────────┘
 vref (0.6 V) ── ota, pgood            ibias (100 nA) ──[bias]── ota, pgood
```

RESULTS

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

Tools needed: `signoff`, ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy and pytest (installed into `build/venv` by
`make setup`), GNU make and patch.
