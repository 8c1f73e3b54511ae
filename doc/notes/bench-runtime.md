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
meant to hold. With the rectifier as built the store settles near 0.86 V at 0 dBm, so that
start was far from the final level and the measurement refused it. The deck now runs the cold
start first and restarts 3% below the final level extrapolated from three equally spaced
levels of that run. A `>` in an ngspice `let` line is read as output redirection, so the
comparison there is written `gt`.
