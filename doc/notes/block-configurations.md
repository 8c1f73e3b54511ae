# Benches under the block configurations

`signoff/rectifier.toml` and `signoff/shunt.toml` list one cell each and run the harvester's own
pce953 and clamp decks. signoff supplies only the listed cell and drops the deck's own copies of
it, so a deck must include every other cell it uses.

## What failed

The first `signoff run` of each configuration (on a clean clone, schematic) gave no figure. Under
the rectifier's, ngspice stopped on "unknown subckt: xmatch rf match 0 lmatch". Under the
shunt's, the deck ran, but `measure/clamp.py` looked for the rectifier only in the run's
`cells.spice`, which there holds the shunt alone, and failed with "no rectifier subcircuit".

## Fix

pce953 includes `cells/lmatch.spice`, `cells/wells.spice` and `cells/storage.spice`, and clamp
includes every cell of the harvester but the shunt. Under `signoff/harvester.toml`, which lists
them all, signoff drops these includes again, as a run of pce953 there shows in its `run.sp`. The
clamp measurement reads the rectifier from `cells.spice` or, failing that, from the run's
`run.sp`, where the included cells stand (a test in `tests/test_clamp.py` for each case). Both
configurations then ended SIGNOFF OPEN in the CI run of commit c456f95, with their rows met on
the schematic and open until the cores are drawn.
