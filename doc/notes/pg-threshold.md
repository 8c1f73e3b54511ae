# Power-good above the cold start's level

## What failed

With power-good's tap at 15 of 25 divider units (0.60 of store) the comparator rose at 1.105 V
at tt. The coldstart bench at tt never reached it. The store rose to 0.88 V in 10 us and then
levelled off at 1.060 V by 30 us (a 30 us run of the coldstart deck at tt, schematic), so the
run went to its 110 us end without a power-good rise and printed no figure.

## Cause

At -10 dBm available into 1 Mohm the rectifier's output current falls steeply near 1.06 V.
Its input swing is held where each diode's drain-to-well junction starts to conduct in reverse
(doc/notes/strong-signal.md), so extra input power does not lift the output further. The
load, the divider and the housekeeping current then balance the rectifier there.

## Fix

The tap moved one unit up, to 16 of 25 units (0.64 of store). The comparator's own thresholds
are unchanged, so power-good now rises near 1.036 V and falls near 0.84 V at tt, inside the
specification's window of 1.0 to 1.2 V with at least 100 mV of hysteresis. The margin to the
lower edge is small. Over 30 mismatch samples a corner the rise lies between 1.022 and 1.042 V
(the CI run of the README, schematic), 22 mV above the row at ss_cold. The store's light-load
level at tt is only about 25 mV above the rise, and at ff_hot the cold start ends at 1.017 V,
below it, which leaves harvest unmet there. A stronger rectifier at light load would
let the tap return to the plan's 0.60.
