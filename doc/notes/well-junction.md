# Well junction in the rectifier transient

## What failed

With the kit's `ddnwpsub` on every rectifier n-well, every RF transient stopped within the first
tens of nanoseconds with "Timestep too small", always at the node `a1`, at the moment the well
of M2 reached 0.255 V of forward bias to the substrate. Tighter and looser tolerances, a smaller
step, trap and gear integration and a stiffer source only moved the failure by a few cycles.

## Cause

ngspice-45 computes the sidewall depletion charge of a diode above Fcs times its sidewall
potential with the F1 term of the area junction. In `ddnwpsub` the corner diode has no area
capacitance, so it uses the defaults (Vj = 1 V, M = 0.5), and the charge steps by about 1.7 fC
where the forward bias crosses 0.255 V. A node driven through a coupling capacitor cannot pass
that step, so the time step collapses. The wells of M2, M4 and M6 are pumped below gnd by a
diode drop on every cycle in normal operation.

A second limit turned up when signoff read the schematic: it does not take `ddnwpsub` as a kit
device, so a cell that instantiates it cannot be simulated under `signoff sim` or `signoff run`.

## Fix

Each well carries its zero-bias junction capacitance (area, perimeter and corner terms of the
kit's model for the drawn well) as a kit `cparasitic` in the `wells` cell. The junction current
that this leaves out is small while every well stays above -0.1 V, which `pce953` prints as
`well_min_v`. For scale, a DC sweep of ddnwpsub for an 8.6 um x 7.7 um well gave 75 nA at tt and
1.3 uA at ff_hot at 0.5 V of forward bias, against a load current of about 20 uA. The present
wells are 11.8 um x 11.6 um, twice that area. The lowest of them sits near -0.05 V, where the
forward current at 85 C is about five times the reverse current below, well under a nanoampere.

The clamp bench's cold start is outside that range: the wells of M1, M3 and M5 go 0.21 to
0.30 V below gnd for about ten nanoseconds before the switches lift them, and the clamp row's
-0.1 V floor is missed at every corner (doc/notes/well-dip.md).

Reverse biased at 85 C the kit's diode on the six wells adds 0.023 nA to the 21.656 nA of the
leakage operating point at ff (schematic, the two operating points of
`tests/test_well_junction.py`, with and without the kit's diode in place of each stand-in). The
test fails if the difference reaches 1 nA. The operating point alone can take the kit's diode.

Once the rectifier is drawn and extracted, the well capacitance still comes from the `wells`
cell, sized from the drawn wells, but the junction current is still missing, so the question
returns then.
