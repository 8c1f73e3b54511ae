leakage: rectifier reverse current from a 1.2 V store with the RF source at rest

.include benches/sources.spice

Xsource rf 0 rfsource vpk=0
Xmatch rf rfin 0 lmatch
Xrect rfin store 0 rectifier
Vstore store 0 {vdd}

.control
op
let ileak_na = -i(vstore) * 1e9
echo "ileak_na = $&ileak_na"
.endc

.end
