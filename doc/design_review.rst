Design review
=============

The findings below come from hand calculations on the plan, made before any design work, and a
second reading of the plan added three cases (S1 to S3). Nothing in the review itself was simulated. Each case held for the plan
as written. The last column names the bench or test that now covers each finding.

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
     - clamp bench, every corner (clamp_store, clamp_device). With the present rectifier the store
       levels off at 0.86 V at 0 dBm and never reaches the limiter (doc/notes/strong-signal.md),
       so the turn-on is shown in the limiter's block bench (doc/notes/limiter.md)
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
     - divider-tap fault (not built yet, listed in signoff/pending)
   * - R7
     - Once the rectifier is drawn, a schematic-only wells-to-ground patch changes nothing that
       is simulated.
     - serious
     - The same patch moves the well straps in the layout script, and the fault redraws the GDS.
     - wells-to-ground fault (schematic now; layout part listed in signoff/pending)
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
     - clamp bench, whose cold start runs first; the limiter's block bench peaks at 1.27 to 1.29 V
       over the corners (doc/notes/limiter.md)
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
