# RF benches that never settled

## What failed

The first `pce953` deck searched the source with 2 us runs and started the next run from the
level where the store ended. Its final 6 us run began 12% below the settled store and was
still moving 0.7% per microsecond at its end, so the measurement printed nothing.

## Cause

The 200 pF store behind the rectifier's output resistance and the 20 kohm load settles with a
time constant of about 2.5 us, longer than a search run. The end of a run is therefore a poor
guess of where the store is going, and the delivered power, which depends on the store, was
judged on the wrong operating point.

## Fix

Each run now takes the store at three equally spaced times and starts the next run at the
final value of the exponential through them. The last stage repeats 4 us runs until the
settled delivered power is within 0.07 dB of its target, and only then writes the table that
the post script judges.
