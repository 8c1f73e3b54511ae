# Limiter notes

The limiter holds the store near 1.24 V. Its OTA (`cells/ota.spice`) compares tap_lim, 22 of
the divider's 45 identical units (0.489 of store), with the 0.6 V reference and drives the
12/0.13 um shunt NMOS (`cells/shunt.spice`). The cell is a five-transistor OTA with its bias leg,
Miller compensation, a start-up hold and a turn-on:

| Part | Devices | What it does |
|---|---|---|
| bias leg and tail | Mbias, Mtail (2/4 um PMOS) | copy the 100 nA reference from nb into the pair |
| pair | M1 8/2 um, M2 8.8/2 um (PMOS) | compare tap_lim (M1) with vref (M2) |
| mirror | M3, M4 (1/8 um NMOS) | load; M4 drives the shunt gate (out) |
| compensation | Rz 2 Mohm (rhigh), Cc 1 pF (cap_cmim) | Miller, from the gate through Rz to store |
| start-up hold | Cx 96 fF, Mhn 2/8 um, Mh 0.6/0.13 um, Mg 0.3/0.13 um | keep ncc and the gate low until the pair conducts |
| turn-on | Ck 20 pF, Cl 96 fF (cap_cmim) | steer a rise of store into the gate above the onset; lead tap_lim |

Nine transistors: the OTA's five, the bias leg's diode, and three in the hold. Every figure
below names its run; "schematic" means the OTA, divider, bias, power-good and storage as their
netlists, and in the whole-harvester benches the rectifier and shunt extracted from their
layouts (capacitance only).

## Which input pair

Worked on paper first, with the kit's lv devices at 100 nA:

- An NMOS pair at vref = 0.6 V works from about 0.8 V of store, so it covers more of a cold
  start. But its output sits on the mirror's PMOS side and falls no lower than its common
  source, vref minus its Vgs, 0.1 to 0.25 V over the corners. A DC sweep of the drawn shunt's
  channel current against its gate voltage at 1.2 V and ff_hot gives 0.24 uA at 0.1 V of gate
  and 2.5 uA at 0.25 V: the second is over the whole 1.5 uA iq row, the first a sixth of it.
- A PMOS pair's output falls to gnd through the NMOS mirror, so the shunt is off at rest at
  every corner (its own floor, 22 to 24 nA at ff_hot). It has no headroom below about 0.9 V of
  store (1.1 V on the vref side), and that region is what the hold covers.

The PMOS pair was chosen; the cell's header gives the same reason.

## The hold lets go on headroom alone

Below the pair's headroom nothing drives the gate, and a rise of store pushes Cc times its slope
into ncc (0.6 uA at 0 dBm). Cx carries h up with store, so Mh holds ncc and Mg the gate near gnd
from about 0.3 V of store. Mhn, gated by the mirror's diode node d1, empties h once the inp side
of the pair conducts. The hold therefore never looks at power-good or at tap_lim (a hold on
tap_lim sits inside the loop), and at rest it is off. limstatic reads its current (Mh and Mg)
at the onset as a fraction of the tail's, over 30 mismatch samples at each corner.

## Turn-on

A 100 nA tail moves a 1 pF Miller capacitor at 0.1 V/us, while a 0 dBm rise of store runs at
about 0.6 V/us near the clamp. Ck, from store to the pair's common source, feeds the pair with
Ck times the slope (about 12 uA at 0.6 V/us), and the pair steers it: into the mirror below the
onset, where the mirror's output cancels what Cc pushes into the gate, and into the gate above
it, where it lifts the gate toward the shunt's level (how fast, below). At rest it carries
nothing. Cl, from store to tap_lim, leads the tap by its own capacitance; without it tap_lim
trailed 0.489 of store by about 30 mV on a 0 dBm rise, through the 4 Mohm string's own
capacitance.

Ck has a memory. A fast fall of store pulls the common source down with it, and only the
tail's 100 nA brings it back, at about 5 mV/us into 20 pF; until then the pair is biased low and
the next turn-on comes later. This follows from the cell's values and was not simulated as a
load step. The RF removal bench (`benches/rfremove.sp`) met it twice while its start was being
set. Started with `uic`, its store fell to 5 mV at the first step and left the common source
1.24 V below it, so the limiter stayed off while the carrier charged the store to 1.90 and
2.41 V in 3 us at ss_cold and ff_hot_low. Started from an operating point with store pinned at
1.24 V, above the clamp, the shunt began on hard and emptied the store to 0.92 to 1.02 V, and
the gate stayed at 0.44 to 0.62 V while the carrier lasted, the pair below its headroom. The
bench now starts at 1.18 V with the gate at gnd, as the clamp bench's restart does
(doc/crossings.md).

How fast the turn-on is was read in that bench at ff_hot_low (schematic, a 0.8 V/us rise of
store from 1.18 V at 0 dBm): tap_lim passes vref 55 ns after the carrier starts and the gate
reaches 90% of its 0 dBm level (0.43 V) 108 ns later, against the plan's 50 ns. The pair's
current has to grow from the tail's 120 nA by several e-folds of the common source's rise before
it can charge the gate, and the store rises some 80 mV in that time. The store peaks at
1.2992 V there, so the 1.3 V of clamp_store is met by 0.8 mV on the schematic rectifier at
ff_hot; the item stands in `signoff/pending` (limiter_turn_on). After the peak the store settles
over microseconds, the time of Rz times Cc (2 us): with the gate already at its level, ncc
still has to charge through Rz, and the pair keeps tap_lim about 25 mV above vref while it does.

## Design failures of the rebuild

Each was met in scratch runs of the schematic cell in the clamp, loop, limstatic and coldstart0
benches at the corners named; the scratch decks are not kept.

- **A soft turn-on.** With Ck at 10 pF the steered current of a slow rise was a few uA at most,
  and the gate rose late. Ck went to 20 pF. A boost capacitor at the tail's gate (nb), tried
  instead, gave higher peaks in the clamp bench and was not kept.
- **A latch at high store.** A static PMOS pull-up on h, to make the hold's release sharper,
  gave a second DC state, store at 4.48 V with the hold on, in an operating point search at tt.
  The pull-up was removed; h is now charged by Cx alone.
- **The phase margin at 1 uA.** The whole five-transistor OTA has about twice the output
  transconductance of the first cut's split core. Cc was taken from 5 to 2 and then 1 pF with Rz
  from 1 to 2 Mohm. With 0.5 pF the loop bench gave 45.5 degrees at ff_hot, on the limit.
- **A long mirror slowed the turn-on.** A 16 um long mirror halved the step from the onset to
  the clamp at 100 uA (6 to 11 mV with 8 um), but the 0 dBm cold-start peak rose by 10 to 20 mV,
  presumably since the steered current must charge four times the gate area on d1 before the
  mirror passes it on. The mirror is 1/8 um.
- **Fast paths leaked.** Comparator side paths (a second pair with PMOS or NMOS pull-ups) and
  slope-steered pull-downs beside the OTA turned the shunt on faster, but each leaked at
  ff_hot: a node meant to sit at gnd rose to the common source, or a mirror copied the pair's
  leakage into the gate. None was kept.
- **The restart peak did not follow the compensation.** Changing Rz, Cc or Ck moved the clamp
  bench's restart peak by a few mV only. It followed tap_lim's lag behind store: a tap lead
  capacitor lowered the cold-start peak from 1.275 to 1.244 V at tt. With a 4/4 um pair and no
  lead the restart peaked at 1.324 V at tt; with the 8/2 um pair and Cl, at 1.293 V.
- **A dead-pair state in the loop bench.** The loop bench's operating point at 1 uA and ss_cold
  once landed with store at 0.47 V, the hold on and h floating. The bench adds 1 Tohm from every
  node to gnd (`.option rshunt`), and each point sets the feed from the shunt current that its
  operating point reports until that is within 1% of the point's current, in at most twelve
  steps, so a step that lands on the dead pair is followed by another. limstate starts a transient from that state and from one with
  the shunt on at 0.94 V: both end at the clamp (below).
- **The tap lead released power-good early.** In coldstart0 at ff_hot, Cl lifted tap_pg to 0.61
  of store during the rise, and power-good's slope kick (its Mi, 4 um wide) passed current at
  0.29 V of tap_pg, so pg rose at 0.56 V of store and harvest_0dbm printed no time. Mi is 1 um
  wide now; the scratch run of the same deck at ff_hot gave pg at about 1.06 V of store.

## The limiter's states at 1 mA

`benches/limstate.sp` holds the limiter, divider, bias, power-good and storage with the loop
bench's stand-in for the rectifier at 1.05 mA, and searches the operating point from three
starts: the clamp (store 1.24 V), the dead pair with the hold on (store 0.47 V, h 0.37 V) and
the dead pair with the shunt on (store 0.94 V, gate 0.5 V). From each it also runs 60 us of
transient with store, gate and h pinned through 1 ohm for the first 10 ns
(`signoff sim extra/harvester.toml limstate --corner tt,ss_cold,ff_hot --samples 0`, schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| operating point from each start, store (V) | 1.2359 | 1.2352 | 1.2383 |
| operating point, shunt (uA) | 1019.4 | 1019.5 | 1019.1 |
| end of each transient, store (V) | 1.2359 | 1.2352 | 1.2383 |

All three starts give the same operating point at every corner, and every transient ends on it:
no second state was found. The transient from the clamp start dips to 1.185, 1.229 and 1.069 V
in its first microseconds, since its gate starts at 0.8 V, above its 1 mA level.

## The first cut's limiter

The limiter before the rebuild had 24 transistors around a split OTA core: a fast overvoltage
path (a ratio comparator on the two halves of the inn side with a pull-up), a pg_n hold through
1 Mohm and 1 pF, a capacitor hold below 0.5 V of store, 10 pF and 200 kohm of Miller
compensation, and tap_lim inside a split divider unit. Its failures, kept short since the
circuit is gone:

- The 10 pF Miller capacitor lifted the gate on a 0 dBm rise below power-good (457 and 916 uA
  for 50 ns at tt and ss_cold), and after the pg_n hold let go the store fell back to about
  1.0 V, where the pair had no headroom, and needed about 50 us to return to the clamp. The
  rebuild's hold and coldstart0's rows (cold0_sag, cold0_end, cold0_rise_shunt) answer it.
- Its OTA drew about 500 nA at tt and iq was 1.524 uA at ff_hot. The rebuilt tail is 100 nA.
- The divider's own capacitance, about 5 fF a unit, makes tap_lim lag 0.489 of store by tens of
  ns on a fast rise. A capacitor from the divider's top to tap_lim lowered the turn-on peak, and
  it comes back as Cl in the rebuilt cell.
- An adaptive tail with positive feedback held itself on through the input device's gate
  capacitance; a fast pull-up with a fixed threshold latched through the pair; copying the
  pull-up current into the tail made the 1 mA point a positive-feedback equilibrium at ss_cold.
- The shunt leaks 22 to 24 nA at ff_hot with its gate at gnd. Minimum length has the highest
  threshold and so the least off current for the 12 um that 1 mA needs at ss_cold.
