# The store collapses at 0 dBm

## What failed

The clamp bench at tt (schematic, `signoff sim signoff/harvester.toml clamp --corner tt`) never
brings the store near the limiter. At 0 dBm available into 1 Mohm the cold start levels off at
0.84 V after 4 us, and the restart from 3% below the extrapolated final level ends at 0.86 V.
The largest voltage across any rectifier device is 0.89 V and the peak at rfin stays near
0.76 V, about what it is at -10 dBm. The limiter and power-good therefore never act at this
level, although the clamp rows read as met (0.86 V against 1.3 V, 0.89 V against 1.5 V).

## Cause

Each diode's well sits on its source, its anode. When a diode is reversed, its drain, which is
p+ in that well, is forward biased to the well by the whole reverse voltage. Past about 0.7 V
this junction conducts hard and returns the charge the stage has just pumped. With more input
power the match lifts rfin only until these junctions clamp it, so the extra power is burnt in
the junctions and the output falls instead of rising. At -10 dBm the reverse peak is 0.68 to
0.78 V across the corners (pce953's vrev_max_v), already at the edge of this.

## Fix

Each well now follows whichever of its diode's terminals is higher, through two small PMOS in
the same well, so no drain is forward biased to its well by more than a few hundred millivolts.
With the sized rectifier the clamp bench runs into the limiter at every corner: the store peaks
at 1.243 to 1.257 V and the shunt carries 114 to 118 uA at the end of the run (schematic,
`signoff sim signoff/harvester.toml clamp --corner CORNER --samples 0` at the three corners of
the merged design before the well-dip work).
