lightload: rectifier output at -10 dBm available into 1 Mohm, no limiter

.include benches/sources.spice
.include cells/lmatch.spice
.include cells/wells.spice

* A 10 pF store instead of 200 pF settles twenty times faster at the same level.
Xsource rf 0 rfsource vpk=0.2 freq=953e6 ramp=20n
Xmatch rf rfin 0 lmatch
Xrect rfin store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells
XCstore store 0 cap_cmim w=81.65u l=81.65u
Rload store 0 1meg

.save v(store)

.option interp method=trap reltol=1e-3
.control
tran 10n 20u 0 80p
meas tran early avg v(store) from=17u to=18u
meas tran late avg v(store) from=19u to=20u
let drift_pct = 100 * (late - early) / late
echo "store_light_v = $&late"
echo "drift_pct = $&drift_pct"
.endc

.end
