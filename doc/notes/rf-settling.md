# RF benches that never settled

## What failed

The first `pce953` deck searched the source with 2 us runs and started the next run from the
level where the store ended. Its final 6 us run began 12% below the settled store and was
still moving 0.7% per microsecond at its end, so the measurement printed nothing.

With the switched-well rectifier and the 95 nH match that was tuned for the first cut, the deck
then stopped printing again. Its search scaled the source amplitude by the square root of the
power error on every run, and the delivered power swung from 11.4 dB under the target to 8.4 dB
over it and back to 3.0 dB under (`signoff sim signoff/harvester.toml pce953 --corner tt
--samples 0`, schematic, that commit's cells). The search ended with no table.

## Cause

The 200 pF store behind the rectifier's output resistance and the 20 kohm load settles with a
time constant of 2 to 5 us, longer than a search run. The end of a run is therefore a poor
guess of where the store is going, and the delivered power, which depends on the store, was
judged on the wrong operating point.

The square-root step assumes that the delivered power grows with the square of the amplitude.
Through a detuned match it does not: the rectifier's input capacitance and resistance move with
the level, so the resonance moves too, and a full step overshoots by several dB.

## Fix

Each run takes the store at three equally spaced times and starts the next run at the final
value of the exponential through them. The search lives once, in `benches/delivered.spice`,
which `pce953` and `load200k` include. Its step uses the slope of log power against log
amplitude from the last two runs, held within 1.5 to 6, takes 80% of the way to the target and
at most a factor of 1.5 in amplitude. The settled stage repeats 4 us runs until the delivered
power is within 0.07 dB of its target and the store moves less than 0.1% per microsecond
between its last two windows (half of what the measurement allows), and only then writes the
table that the post script judges. The band decks, which have no power target, repeat their
4 us run the same way until the store stops moving.

load200k adds a ceiling on the start. With the stronger rectifier its store sits at the
limiter's clamp, near 1.27 V at tt, and a run that starts there (or anywhere above the onset)
begins from an operating point with the shunt fully on. The store then fell from 1.27 V to
0.66 V within 4 us (schematic, load200k at tt with no ceiling on its settled runs). No run of load200k therefore starts above
1.23 V, below the onset and within 5% of the clamp, and its settled runs last 8 us so that the
store reaches the clamp and stops ringing inside one run. pce953 keeps 4 us runs and a ceiling
of 2 V that it never reaches.

ngspice takes a `.control` block from an included file, but there it reads a `$` after a
blank as the start of a comment, so a substitution in an included block must follow a
bracket, an equals sign or a quote. signoff copies the included text into its deck, where the
rule does not apply, so a plain ngspice run of the deck is the one that would break.
