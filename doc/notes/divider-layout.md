# Divider layout

`layout/divider.py` draws the storage divider (`make layout` writes `build/gds/divider.gds`).
The 45 rhigh units of 0.5 x 27.5 um stand side by side at 1 um pitch, all in one orientation,
with one dummy unit of the same size at each end of the row. The units are joined in series by
Metal1 across their heads, alternately at the lower and the upper ends, so the string snakes
through the row from gnd on the left to top on the right. Both taps are taken from a joint, so
no unit is split: tap_lim leaves the joint above unit 22 downwards and tap_pg the joint above
unit 27 upwards, each on a Metal1 stub that carries its port label. A substrate tie on the left
holds gnd. The left dummy is shorted on gnd and the right one on top, each on the net of its
neighbour's outer end, and LVS drops them as shorted devices.

At 1 um pitch the PCells' pSD, nSD, SalBlock and EXTBlock would leave slivers between units
that break their space rules, so `resistor_row` in `layout/kit.py` joins each of those layers
into one band along the row. The tap positions are constants of `layout/divider.py` itself, and
`tests/test_divider_layout.py` checks them, the unit count and the unit length against
`cells/divider.py`, which now types out the two dummies as well. The estimated wire loads are
gone from the cell.

| Port | Layer | Where |
|---|---|---|
| top | Metal1 pin | rail on the right, beside the right dummy |
| tap_pg | Metal1 pin | stub above the joint of units 27 and 28 |
| tap_lim | Metal1 pin | stub below the joint of units 22 and 23 |
| gnd | Metal1 pin | rail over the substrate tie on the left |

## The kit's rhigh traps

The kit notes say that Magic writes rhigh without EXTBlock (111/0) and nSD (7/0). That holds for
GDS that Magic writes from its own cells. We draw with KLayout's `rhigh` PCell, which draws both
layers itself (checked in `build/gds/divider.gds`), and signoff reads our GDS, so nothing had to
be added. 'bar 0' is a setting of Magic's own resistor generator, which we do not use. KLayout's
PCell puts a 0.36 x 0.16 um contact bar on each head inside 0.05 um of Metal1, which meets
CntB.h1, and the kit's deck found nothing on it.

## Checks

`signoff run signoff/divider.toml` ended SIGNOFF PASS: no DRC violation, LVS matched (47
devices and 4 ports), the ratio row met at the three corners, and the divider_tap fault caught.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap_lim / store (row tap_lim_ratio, 0.4840 to 0.4938) | 0.488888 | 0.488888 | 0.488888 |
| tap_pg / store | 0.600000 | 0.600000 | 0.600000 |
| current from a 1.2 V store (nA) | 298.4 | 214.7 | 454.8 |

These come from the extracted divider (`benches/divider.sp`, an operating point with store
from a 1.2 V source). The ratios are those of the unit counts to the printed digit. The units
are identical, and the model's dependence on each unit's voltage does not show at 1.2 V. The row's limits
are 1% either side of 22/45. A whole unit of tap moves the ratio by 2.2%, and 1% of ratio moves
the limiter's onset and clamp by about 12 mV.

| Figure | Value |
|---|---|
| Area (`divider.area_um2`) | 1,685 um2, 50.6 um x 33.3 um |
| Wiring (`divider.wiring_fF`) | 157.5 fF |
| Wiring at tap_lim and at tap_pg | 0.54 fF each, 0.45 fF of it to gnd |
| Wiring at top | 3.46 fF |

Most of the 157.5 fF is not on any port. Magic extracts each unit's body as a net of its own,
about 2.3 fF to gnd and 0.67 fF to each neighbouring body, and signoff hangs each such net on
1e15 ohm. The kit's rhigh model already carries its own body capacitance, so these nets add
nothing at the terminals. The taps lost their 5 fF estimates and now see about 0.5 fF of wiring.

## Failures met while drawing

**M1.b at the tie.** The first drawing had a 0.5 um rail on the tie, and the gnd strap at the
lower heads left a 0.17 um notch under the tie's own Metal1 (M1.b, 0.18 um). The rail is now as
wide as the tie. LVS matched from the first run.

## The divider_tap fault

`tests/faults/divider_tap.patch` moves tap_lim to 23 units up in `cells/divider.py`, in the
netlist it types and in `layout/divider.py`. It applies cleanly to the committed tree
(`patch -p1 --dry-run`). In a copy of the tree with the patch applied and the layout redrawn,
`signoff run signoff/divider.toml` still matched in LVS, since the drawn tap and the netlist move
together, and the ratio row failed at 0.511111 at every corner. The divider's configuration
lists the fault against its ratio row, with `build = "make layout"`. In the harvester's
configuration the same patch is caught by the iq row.

## In the harvester

A scratch copy of `signoff/harvester.toml` (build/scratch-divstore.toml, not committed) added the
divider and the storage with their layouts and `parasitics = "c"`, beside the drawn rectifier and
shunt. Each bench was run with `signoff sim build/scratch-divstore.toml BENCH --corner CORNER
--samples 0` and its own `--out`. The figures are in `doc/notes/storage-layout.md`, since the
runs hold both blocks.
