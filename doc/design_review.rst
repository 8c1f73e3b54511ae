Design review
=============

The findings below come from hand calculations on the plan, made before any design work, and a
second reading of the plan added three cases (S1 to S3). Nothing in that review was simulated.
Each case held for the plan as written. The last column names the bench or test that now covers
each finding.

A second round (R9 to R19) read the first cut's netlists and the waveforms of its CI run, and
then the revised plan: wells switched to the device's source, an L-section match, power-good
back at 1.1 V. Its reviewer had no part in the revision and worked by hand calculation, with the
first cut's waveforms and a schematic trial of the switched-well cell. These findings were
written here before the revision was built.

A third round (R20 to R27) read the drawn and extracted rectifier and shunt, a 0 dBm cold-start
waveform of a CI run, every cell, a DC sweep of the shunt's off current against its gate voltage
and the iq bench with a zero-volt source in each block's store lead (R20 to R23); a reviewer who
had no part in the plan's revision then read the specification, the revised plan and the cells by
hand calculation (R24 to R27). The plan was changed for each before the limiter was rebuilt,
and the rows below were entered with the rebuilt limiter.

A fourth round (R28 to R37) read the five newly drawn blocks (OTA, bias, power-good, divider and
storage) up to commit 950a412: their cells, layout scripts, benches, configurations, planted
faults and layout notes, against the specification and the plan's Layout, Faults and Budgets
sections. Its reviewer had no part in the drawing. The blocks were extracted with ``signoff
extract`` and each node's capacitance was summed from the extracted netlists; the matching orders
were read from the scripts, the TopMetal1 and MIM areas of the seven GDS files measured with
klayout.db, limstatic run with 30 samples at ff_hot with every block extracted, and the run times
read from scratch runs with every block extracted. The kit's rhigh model carries its body
capacitance at its ends, so the divider's floating body nets drop nothing, and the store current
in the storage's TopMetal1 spine (at most 90 uA on a 0 dBm rise) raised no finding. Each row was
worked before the harvester's configuration was run in CI with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The limiter loop has two low poles (store near 16 kHz, the shunt gate at 0.3 to 1 MHz) and
       a loop gain up to 10^4 at 1 mA, so its phase margin is 2 to 26 degrees.
     - blocking
     - Miller capacitor of cap_cmim with an rhigh nulling resistor from the shunt gate to store,
       in the ota cell.
     - loop bench at 1 uA, 30 uA and 1 mA, every corner (limiter_pm)
   * - R2
     - A loop break between the OTA output and the shunt gate gives a meaningless figure, and
       1 mA through a 50 kohm feed needs a 51 V source.
     - serious
     - Break between store and the divider's top; feed store from a current source with
       50 kohm in parallel.
     - loop bench; tests/test_loop.py checks the phase margin of a two-pole transfer
   * - R3
     - 0 dBm arriving with the limiter at rest lifts store to 1.36 to 1.64 V before the 100 nA
       OTA turns the shunt on.
     - blocking
     - A fast path in the ota cell lifts the shunt gate once tap_lim passes vref and draws
       nothing at rest. The clamp bench starts store 5% low with the limiter at rest.
     - clamp bench, every corner (clamp_store, clamp_device), whose cold start and restart both
       run into the limiter since the wells switch (shunt_end_ua); the limiter's block bench
       (``make limiter-benches``, doc/notes/limiter.md)
   * - R4
     - An NMOS-input OTA stops at its tail node, about 0.3 V, so the shunt conducts at ff_hot
       below the onset.
     - serious
     - PMOS input pair with an NMOS mirror, and a hold pull-down on the shunt gate from pg_n.
     - iq at tt; coldstart at ff_hot (harvest); shunt current at 1.0, 1.1 and 1.2 V from the iq
       bench at ff_hot in doc/iq_ff_hot.md
   * - R5
     - At minimum length the diodes need about 180 um of width at ss_cold, so the input
       capacitance costs about 60% in the match.
     - serious
     - Long diodes that use the halo effect for a lower |Vth|, sized at ss_cold and ff_hot, with
       the match centred on the ss_cold impedance.
     - pce953 at ss_cold, printing rin_ohm, cin_ff and vrev_max_v; leakage at ff_hot
   * - R6
     - The divider-tap slip only lowers the clamp, which a 1.3 V maximum cannot catch.
     - serious
     - Aim the slip at iq, where a tap above vref at 1.2 V turns the shunt on.
     - [[fault]] divider_tap on spec:iq (tests/faults/divider_tap.patch): iq 3754, 3506 and
       3803 uA at tt, ss_cold and ff_hot with the patch; the model's fitted clamp moves from
       1.2284 to 1.1525 V (doc/notes/model.md)
   * - R7
     - Once the rectifier is drawn, a schematic-only wells-to-ground patch changes nothing that
       is simulated.
     - serious
     - The same patch moves the well straps in the layout script, and the fault redraws the GDS.
     - wells-to-ground fault in signoff/harvester.toml, with ``build = "make layout"``, caught by
       spec:leakage in the CI run of d2312aa
   * - R8
     - The benches as planned need about 225 of the 240 CPU-minutes that 8 cores give in
       30 minutes.
     - serious
     - coldstart stops at the first pg rise, every deck sets its tmax, the clamp peak is taken
       early, and the run time of each bench is recorded.
     - run times in the README, from build/signoff/harvester/report.json
   * - S1
     - A cold start at 0 dBm reaches the 1.3 V limit while hold still keeps the shunt gate at
       gnd, because pg switches too late.
     - serious
     - The fast overvoltage path overrides hold whatever pg does. The clamp bench adds a 0 dBm
       run from store = 0 V and reports the larger peaks.
     - clamp bench, whose cold start from 0 V runs first at every corner
   * - S2
     - A pg that leaks high from 0 V gives no upward crossing after 0.2 V, and a pg that
       rises again on the down ramp moves the fall to its last crossing, so both pass.
     - serious
     - pg already high at store = 0.2 V counts as a rise there. The fall is the first
       downward crossing, and a second rise on the down ramp fails the run.
     - measure/pgood.py and tests/test_pgood.py
   * - S3
     - A false early pg rise in the cold start prints a short time that passes harvest at the
       slow and fast corners.
     - serious
     - t_pg_us is printed only when store is at least 1.0 V at the first pg rise.
     - measure/coldstart.py and tests/test_coldstart.py
   * - R9
     - Each diode's well sits on its anode, so its p+ drain is forward biased to the well by the
       whole reverse voltage. Past about 0.7 V that junction returns the pumped charge: a
       -10 dBm cold start levels off at 1.050 V at tt and 1.017 V at ff_hot, and at 0 dBm the
       store settles at 0.86 V.
     - blocking
     - Each well is switched to whichever of its diode's terminals is higher, by two small PMOS
       in the same well.
     - coldstart at every corner (harvest); clamp (shunt_end_ua)
   * - R10
     - A series L alone leaves the port near 110 ohm at the centre, so 23% of the available
       power is reflected at 953 MHz and the band rows read 4.9% and 8.5%.
     - serious
     - An L-section, with an off-core shunt capacitor at rfin where the rectifier's own falls
       short.
     - band880 and band960 at tt, printing s11_db
   * - R11
     - At 0 dBm the store never reaches the limiter, so both clamp rows are met by a weak
       rectifier and the limiter's turn-on has never run in the whole circuit.
     - serious
     - Own rows: the shunt carries at least 10 uA at the end of the clamp run, and a 0 dBm cold
       start reaches power-good within 100 us.
     - clamp (shunt_end_ua) and coldstart0 (t_pg_us), every corner
   * - R12
     - The limiter's turn-on figures come from a deck that is not in the project, and the loop
       bench finds a second DC solution at 1 mA and ss_cold (store 1.109 V, shunt on) that no
       transient has examined.
     - moderate
     - Commit the block bench or drop its figures, and run a transient from that state at
       ss_cold.
     - the limiter's block bench and the limstate transient at ss_cold (``make
       limiter-benches``), both in doc/notes/limiter.md
   * - R13
     - pce953 gives 10.13% at ss_cold on the schematic, 0.13 points above the row that is judged
       on the extracted rectifier.
     - serious
     - A point of reserve on the schematic, from longer diodes paid for by the lower leakage of
       the switched wells.
     - pce953 at ss_cold; the pce row of signoff/rectifier.toml on the extracted core, 11.46% at
       ss_cold in the CI run of d2312aa
   * - R14
     - A full L-section to 50 ohm at 919 MHz (about 60 nH and 0.33 pF) loses 15% in its inductor
       against 6% for a series L, which takes pce953 below 10% at ss_cold with the trial
       rectifier.
     - blocking
     - The shunt capacitor is chosen from a sweep that prints pce953 at ss_cold and both band
       rows at tt for each value, pce first.
     - pce953 at every corner, band880 and band960 at tt, and ``make match-sweep``
   * - R15
     - At 0 dBm the store rises 170 times faster than in the pgood bench, and pg follows it
       above half of store from 0.3 to 0.5 V, which would release a load from a 0.3 V store.
     - serious
     - pg_n follows a fast rise of store.
     - coldstart0 at every corner, which counts a time only with store at least 1.0 V at the
       first rise
   * - R16
     - Neither the kit's MOS models nor its extraction rules carry n-well to substrate
       capacitance, so an extracted rectifier loses about 150 fF, near its whole input
       capacitance.
     - serious
     - The wells are ports of the rectifier, and a ``wells`` cell of cparasitic sized from the
       drawn wells sits beside it in the top cell and every RF bench.
     - pce953 with the wells cell in place; ``signoff extract signoff/rectifier.toml rectifier``,
       read in doc/notes/rectifier-layout.md (no well capacitance extracted, so the cell stays)
   * - R17
     - With the limiter acting, the clamp bench's exponential fit through three levels of its
       cold start predicts about 2.2 V, so the restart begins above the clamp and both clamp rows
       print nothing.
     - serious
     - The cold run lasts until store holds within 1% for 500 ns, with a time cap, and the
       restart begins at 0.95 of that level.
     - clamp at every corner, printing its restart level
   * - R18
     - pg_n is pulled down by tens of nA, so pg was released 2.4 us late at 0 dBm with store at
       1.26 V, and at -10 dBm the same delay puts the first rise near 1.25 V.
     - serious
     - A fast release path, without undoing R15.
     - coldstart at every corner (v_pg_v: harvest_release_tt at tt, an own row at ss_cold and
       ff_hot)
   * - R19
     - The landed limiter holds the store at 1.26 to 1.27 V at 0 dBm but peaks at 1.300 to
       1.304 V on turn-on at ss_cold.
     - serious
     - A lower or steeper clamp, or a faster turn-on, for 20 mV of reserve on clamp_store, with
       the shunt still off at 1.2 V.
     - clamp at every corner (clamp_store); iq at tt
   * - R20
     - The OTA's PMOS pair, inputs at vref = 0.6 V, has no headroom with store below about 1.1 V;
       in a 0 dBm cold start the store fell from about 1.21 V to 0.98 to 1.05 V within 4 us of pg
       rising, with the gate still charged through the 10 pF Miller capacitor, and took about
       50 us to return.
     - blocking
     - The limiter rebuilt: a five-transistor OTA, a named hold that keeps the gate low at every
       store voltage until the pair has headroom, and compensation that does not lift the gate
       on a rise.
     - coldstart0 run to 10 us past pg at every corner (cold0_sag, cold0_end, cold0_rise_shunt)
   * - R21
     - No row saw the start-up faults: the clamp bench's rows are met on its restart, and
       coldstart0 stopped at the first pg rise.
     - serious
     - coldstart0 runs until 10 us after the first pg rise and prints the sag, the end level and
       the shunt current below 1.0 V, each an own row.
     - cold0_sag, cold0_end, cold0_rise_shunt at every corner; the 0 dBm start-up plot
       doc/coldstart_0dbm.png (make datasheet-startup0 datasheet-figures)
   * - R22
     - The limiter's onset and clamp never met mismatch, though the OTA's offset and the
       divider's units move them.
     - serious
     - A DC bench of divider, bias, OTA, shunt and storage with 30 mismatch samples at each
       corner.
     - limstatic at every corner, 30 samples (limiter_onset, limiter_clamp100, limiter_clamp)
   * - R23
     - The OTA drew 500 nA at tt, five times its budget, and iq was 1.524 uA at ff_hot, over
       1.5 uA.
     - serious
     - A 100 nA tail with every leg named; iq within 1.5 uA at ss_cold and ff_hot; the iq bench
       prints each block's share.
     - iq at tt (row iq), iq at ss_cold and ff_hot (iq_corners), the share table in the README
   * - R24
     - A bare five-transistor OTA with a 100 nA tail cannot lift the shunt gate to 0.5 V within
       a 0 dBm rise, so the store would peak near 1.35 V or above.
     - blocking
     - A named turn-on part that lifts the gate within about 50 ns of tap_lim passing vref and
       draws nothing at rest: 20 pF from store to the pair's common source, which the pair
       steers into the gate above the onset, and a tap lead capacitor.
     - clamp at every corner (clamp_store, clamp_device); iq at every corner for the rest current.
       The rfremove bench at ff_hot_low (schematic) reads the turn-on at 108 ns from tap_lim
       passing vref to 90% of the gate's 0 dBm level, not 50 ns, with the store at 1.2992 V;
       open in ``signoff/pending`` as limiter_turn_on
   * - R25
     - Taps on unit ends of 25 units put the balance 21 mV above the landed split tap, and the
       turn-on overshoot then passes 1.28 V at ss_cold.
     - serious
     - 45 identical rhigh units of about 89 kohm, tap_lim at 22 and tap_pg at 27; a clamp row at
       100 uA of at most 1.245 V.
     - limstatic (limiter_clamp100) at every corner; clamp_store at every corner; the divider
       tap fault, which moves the tap by one unit
   * - R26
     - The run-time budget started from the wrong figure: CI took 27 min 40 s, and coldstart0
       to 10 us past pg adds about 15 CPU-minutes.
     - serious
     - New rows get DC or short transient benches only; CI at the 30-minute aim on 8 cores,
       never over 40, no single run over 20 minutes.
     - the run times of report.json in the README
   * - R27
     - A hold that lets go on tap_lim sits inside the loop: either it moves the onset by 110 mV
       or it is half on at the onset; the loop bench tied the hold off.
     - serious
     - The hold lets go on the pair's headroom alone (Mhn empties it once the inp side conducts)
       and carries at most 1% of the tail at the onset; the loop bench leaves it live.
     - limstatic (limiter_hold_onset, 30 samples at each corner); loop at every corner
       (limiter_pm)
   * - R28
     - With every block extracted and 30 samples, limiter_onset at ff_hot reads 1.20864 V at its
       worst sample, under 1.21 V. The drawn OTA's nominal onset at ff_hot is 1.2183 V against
       1.2214 V on the landed cell, and the OTA's own row ran without samples, so it passed.
     - blocking
     - The mirror's two off fingers shared the outer d1 strips and leaked from d1 at 85 C, which
       lowered the onset by 3.1 mV (1.2184 V with them, 1.2215 V without, schematic, ff_hot). Each
       now has its own diffusion, wholly on gnd. The OTA's own onset row runs 30 samples, and it
       gained the loop bench's phase-margin row.
     - limstatic, 30 samples at every corner (limiter_onset, limiter_clamp100), in
       ``signoff/harvester.toml`` and ``signoff/ota.toml``
   * - R29
     - The run-time budget breaks. The harvester holds about 200 MOS with every block extracted,
       where it held about 100. load200k at ss_cold on the deck of 950a412 had run 25 min when it
       was stopped, one pgood sample took 61 s against 27 to 38 s, coldstart0 at tt 559 s against
       349 s; CI would take 32 to 42 min. The layout keys had gone into
       ``signoff/harvester.toml`` (commit ee05931) before that timing run ended.
     - blocking
     - load200k starts its search where it ends at tt (0.171 V, 1.225 V) with the gate at 0.4 V,
       and its settled runs last 4 us, with the gate carried from run to run. pgood ramps at
       10 mV/us on 50 ns steps, a third of the time, with 30 of 30 samples run at every corner.
     - the run times of report.json and of each bench in the README: the CI run of 0a0f17e took
       28 min 1 s, its longest run load200k at ff_hot 1015 s
   * - R30
     - The divider's own row held tap_lim alone. A tap_pg slip by one unit, made in the script, the
       netlist and the drawing alike, passes LVS and scales power-good's rise by 27/26: the 1.087
       to 1.114 V of the README's 30 samples at tt would read about 1.129 to 1.157 V, inside
       pg_rise, so CI passes it (a hand calculation, not simulated).
     - serious
     - A tap_pg_ratio row (27/45 within 1%) and a planted fault that moves tap_pg by one unit in
       all three files.
     - ``signoff/divider.toml`` (tap_pg_ratio, fault divider_pg_tap)
   * - R31
     - No figure holds the wiring between blocks. Every fF on the shunt gate raises the 0 dBm
       restart peak by about 0.45 mV (clamp, tt), and clamp_store keeps about 11 mV, some 25 fF of
       route from OTA to shunt; the limiter_turn_on start at ff_hot_low kept 0.8 mV on the
       schematic.
     - serious
     - The core's assembly keeps the gate route short (the shunt beside the OTA's out pin) and
       tap_lim beside a store shield, and the core's own row is run on the extracted macro.
       rfremove at ff_hot_low was run again with every block extracted.
     - open: the core is not yet assembled; rfremove at ff_hot_low in ``extra/harvester.toml``
       (limiter_turn_on in ``signoff/pending``)
   * - R32
     - The blocks' own rows cannot see what the drawing put at risk. The OTA's was one DC sweep
       without samples, and power-good's ramp rises 26 times slower than a 0 dBm start, so neither
       the first OTA drawing (35 fF on out) nor the first power-good drawing (pg at half of store at
       0.2 V in the 0 dBm cold start) would fail them.
     - serious
     - The OTA's configuration holds its onset with 30 samples and the loop's phase margin. A
       power-good row on a 0 dBm-like rise was not added: the harvester's coldstart0 rows, on the
       extracted comparator, hold that case.
     - ``signoff/ota.toml`` (limiter_onset with samples, limiter_pm); coldstart0 in the
       harvester (harvest_0dbm, cold0_rise_shunt)
   * - R33
     - The cells lost their estimated wire loads, and the configurations outside CI simulated the
       five blocks as bare schematics, with 0 fF on the shunt gate.
     - serious
     - ``extra/harvester.toml`` and ``extra/datasheet.toml`` list every drawn block with its
       layout; the limiter's design benches, which read the shunt's current by device name, run
       with ``--schematic``.
     - the crossings (``make crossings``); rfremove at ff_hot_low run again
   * - R34
     - The seven blocks hold 167,143 um2 of TopMetal1 over 209,518 um2 of outline (79.8%), over
       the kit's 70% global density (TM1.d), and 166,525 um2 of MIM, 95% of the 174,800 um2 that
       the kit recommends on a chip (MIM.gR). The storage note counted 152,286 um2.
     - serious
     - The figures stand in ``signoff/pending`` (storage_topmetal1_density) for the core's
       floorplan, and the storage note is corrected.
     - open: no density check is run on a block (``signoff/pending``)
   * - R35
     - The storage row allowed 12% after a 10% row missed at ss_cold, and it passed a drawing of
       39 units (196.0, 215.5 and 176.5 pF). The bias row's 2.0 to 2.45 is the measured 2.20 to
       2.25 widened by 10%.
     - minor
     - The storage has one row a corner, 200 pF times the kit's cap factor (1.0, 1.1, 0.9) within
       1.5%, which one unit more or less fails. The bias row was left as it is: a lost finger
       (1.1 or 4.5) lies far outside it, and the comparator's and the limiter's rows hold the
       currents' effect.
     - ``signoff/storage.toml`` (capacitance_tt, capacitance_ss_cold, capacitance_ff_hot);
       ``signoff/bias.toml`` (pg_ratio)
   * - R36
     - Nothing guards the OTA's hold port once it leaves the leaf cells: left open in the core, Mh
       and Mg float and nothing holds the gate in the pair's dead zone (R20, R27). The plan's
       block table already allows a hold port with a bench that needs it.
     - minor
     - The core ties hold to gnd inside the macro, so its LVS checks it. The pending item on the
       plan's port list was removed.
     - open: the core's LVS, once assembled
   * - R37
     - LVS merges parallel fingers, so no check sees the matching order: exchanging two letters of
       the OTA's pair order keeps 20 and 22 fingers and passes LVS and every row, and the same
       holds for power-good's cross-coupled row. The bias row places the reference and nb_ota
       about 31 um apart.
     - minor
     - A test reads the OTA pair's order and power-good's cross-coupled order and checks the
       finger counts and that both sides share a centroid. The mirror's and the bias row's orders
       are written as wiring loops and have no such test.
     - ``tests/test_layout_matching.py``
   * - R38
     - Documents claimed more than the benches hold: a high-impedance vref (1 Mohm fails
       clamp_store), the model's error between its four powers, pg's fall on a fast-falling store.
     - minor
     - Datasheet and README name each condition.
     - no bench runs these cases
