# Cold start and clamp benches that ran too long or started wrong

## Cold start past signoff's time limit

The first coldstart deck used the project's gear integration at 20 ps steps. At tt it cost
about 50 s of CPU per microsecond of carrier for the whole harvester, and a run at tt was
stopped by signoff after 30 minutes with no figure (a `signoff sim` of coldstart at tt). The
cause is the step, not the circuit: about 45 PSP devices are evaluated 50 times a carrier cycle.
The deck now uses trapezoidal steps of 80 ps with reltol 1e-3. In runs of the deck at tt these
gave the store within 0.2% of 40 ps steps after 2 us, and 40 ps steps were within 1% of gear at
20 ps after 1 us. The cold start at tt now takes about 3 minutes, and at ff_hot, where it runs
to its 110 us end, about 18 minutes (the CI run of the README).

## Clamp restart from a fixed level

The clamp deck first restarted its second run from a fixed 1.21 V, the level the limiter was
meant to hold. With the rectifier as built then, the store settled near 0.86 V at 0 dBm, so
that start was far from the final level and the measurement refused it. The deck then restarted
3% below a final level extrapolated from three equally spaced levels of the cold start. A `>` in
an ngspice `let` line is read as output redirection, so comparisons there are written `gt`.

## Clamp restart from an extrapolated level

With the switched-well rectifier the store runs into the limiter during the cold start, the
slope falls between the three windows, and the extrapolation gave about 2.2 V, above the clamp.
The deck now stops the transient every 100 ns from 1 us on and ends it once store has held
within 0.9% over the last 500 ns (a cap of 12 us), then restarts at 0.95 of that level. It stops
at 0.9% because the measurement judges 1% against the mean of the same window, and a run
stopped at exactly 1% of the peak failed there once. The restart is judged the same way with a
cap of 6 us. `delete all`, which clears the stop points, also drops the deck's `.save` lines, so
it is only used after the first run has started or before a `reset`.

The restart's operating point needed two fixes. With `.ic` on store, pg, pg_n and the gate it
failed at ss_cold and ngspice fell back on a transient operating point that started store near
0.6 V. With store alone pinned, the operating point at ss_cold put the shunt gate at 0.93 V, and
the pumped nodes sat near gnd, which put 1.77 V across the last diode in the first cycles. The
deck now pins store, the gate and the five pumped nodes (at their share of store, as the RF
benches start them) through 1 ohm B-sources that let go over the first nanosecond.

The clamp deck runs on trapezoidal steps of 40 ps with reltol 1e-3. Its run time with the cells
of this branch (`signoff sim signoff/harvester.toml clamp --corner CORNER --samples 0`, one
thread):

| Corner | Seconds |
|---|---|
| tt | 155 |
| ss_cold | 166 |
| ff_hot | 163 |

With the RF intermediate rectifier of commit 8687e1a and the power-good cell of e9c9069 the same
runs took 145 s at tt, 150 s at ss_cold and 151 s at ff_hot.

## load200k past half an hour

With the switched-well rectifier the store sits at the limiter's clamp in load200k (-12 dBm
delivered into 200 kohm). The deck started each run from an operating point with `.ic` on store
and the pumped nodes. At tt that operating point put the shunt on, and at ss_cold it failed
altogether, so ngspice fell back on a transient operating point that started store near 0.6 V.
Either way the store began far below its level and climbed back through 200 pF, so the deck
needed 8 us settled runs, and one of those on gear at 20 ps took about 13 minutes of the whole
harvester. A run at tt had not finished after 24 minutes (`signoff sim signoff/harvester.toml
load200k --corner tt --samples 0`, stopped there).

The deck now pins store, the pumped nodes and the shunt gate through 1 ohm that lets go over the
first nanosecond, as the clamp bench's restart does, so every run starts at its level with the
limiter at rest. Runs of 4 us then ended with the store still moving 0.24 to 0.35% per us,
because the limiter settles over about 10 us at a few uA of shunt current, and the deck started
every repeat from the same 1.23 V ceiling, so it never settled. The settled runs now last 12 us
from a ceiling of 1.25 V, on trapezoidal steps of at most 40 ps with reltol 1e-3. Steps of 80 ps
were faster, but the measurement's linear resampling of so few points a cycle put the delivered
power 0.18 dB below the deck's own figure at tt, outside the 0.1 dB it accepts. With 40 ps a
corner takes about 7 minutes (one run at each corner of
`signoff sim signoff/harvester.toml load200k --corner CORNER --samples 0`, three at once).

## With the cores extracted

The extracted rectifier is simulated finger by finger, 60 transistors against the schematic's
18. In the CI run of 00a033f every RF bench took two to three times as long as on the schematic
(load200k 1035 s at tt against 374 s, pce953 668 s against 178 s), and the whole of CI took
1610 s with the three configurations side by side. The short runs of the delivered-power search
now stop within 0.03 dB of the target, so that load200k's first 12 us settled run holds in that
run at every corner (doc/notes/rectifier-layout.md).

## load200k with the rebuilt limiter

In the CI run of commit 15d1adb, the first with the rebuilt limiter, load200k gave no figure at
tt and ss_cold: signoff stopped both runs after 30 minutes. Every run started with the shunt
gate pinned at gnd, the limiter at rest, while the store sat at the clamp, above the onset. Each
12 us settled run therefore began with the limiter rising from rest, its Miller node charging
through Rz, and ended with the store still drifting 0.16 to 0.25% per microsecond, against the
0.1% that the deck asks for. The next settled run started the same way, so five of them could
not settle. The deck now starts the first run's gate at gnd and each later run's where the run
before left it (`gate_node` in `benches/delivered.spice`). Runs of
`signoff sim signoff/harvester.toml load200k --corner CORNER --samples 0` at tt and ss_cold, two
at once on the 8 cores, then settled in their first 12 us run, with a drift of 1.6e-6 per
microsecond, in 13 min 35 s each, and gave vout_200k 1.2251 and 1.2264 V.

## With every block extracted

Drawing the OTA, power-good and bias took the harvester from about 100 transistors to about 200,
since every finger and dummy of the matched groups is a device of its own, and the whole-circuit
benches slowed in proportion where the housekeeping blocks set the step. In scratch runs with
every block extracted (`signoff sim` of the harvester's configuration, `--samples 0`, five to
nine runs at once on the 8 cores) one pgood sample took 61 s against 27 to 38 s in CI, coldstart0
at tt 559 s against 349 s, and clamp 4.5 to 5.6 minutes against 3 to 4.5. load200k at ss_cold,
with its 1.5 us short runs and 12 us settled runs, had run 25 minutes, still in its first
settled run, when it was stopped; with 8 us settled runs its four short runs alone took
13.5 minutes.

Three changes bring the benches back within signoff's and CI's limits:

- pgood ramps at 10 mV/us in place of 5 on trapezoidal steps of up to 50 ns in place of 20 ns.
  At tt the nominal rise read 3.9 mV higher and the hysteresis 9.4 mV wider, in 17.7 s against
  61 s, and 30 of 30 mismatch samples ran at each corner (rise 1.102 to 1.129 V at tt, 1.089 to
  1.121 V at ss_cold, 1.088 to 1.109 V at ff_hot).
- load200k starts its search where it ends at tt (0.171 V, 1.225 V) with the gate at 0.35 V,
  its short runs last 1 us and stop within 0.05 dB, and its settled runs last 4 us. With the
  gate carried from run to run, a 4 us settled run ended with the store drifting 3.3e-5 to
  6.9e-5 per microsecond at ss_cold and tt. Runs of the deck at tt and ss_cold, four at once,
  took 7 min 43 s and 10 min 53 s and gave vout_200k 1.2241 and 1.2250 V. At ff_hot the first
  settled run started from the 1.25 V ceiling and a second one was needed, so a short run whose
  level meets the ceiling no longer ends the search, and ff_hot takes a fourth short run of 1 us
  in place of a second settled run of 4 us (12 min 31 s alone, vout_200k 1.2248 V).
- The loop bench's guess for the gate at 1 uA is 0.35 V: from 0.3 V the operating point at
  ss_cold landed on the dead-pair state in all twelve of its steps.

In the CI run of commit 0a0f17e, the first green one with every block extracted, load200k took
735, 949 and 1015 s at tt, ss_cold and ff_hot (ff_hot with four short runs, since two of its
levels met the ceiling), pgood 422 to 521 s for 30 samples, and the whole of CI 28 min 1 s.

The CI run of commit be43625 was green but slower throughout: coldstart0 took 764 to
790 s, load200k 983, 1263 and 1395 s at tt, ss_cold and ff_hot, and the whole of CI 37 min 26 s.
load200k then passed the 20 minutes that no single run may take, so it stands in
`signoff/pending` (load200k_run_time) until the bench has margin, for example with the search's
first amplitude and gate taken from the corner.

The CI run of commit 14319cd, a change to the documents alone, was green in 35 min 44 s with
load200k at 958, 1228 and 1354 s at tt, ss_cold and ff_hot, still over the 20 minutes.
