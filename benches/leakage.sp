leakage: rectifier reverse current from a 1.2 V store with the RF source at rest

.include benches/sources.spice

Xsource rf 0 rfsource vpk=0
Xmatch rf rfin 0 lmatch
Xrect rfin store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells
Vstore store 0 {vdd}

.control
op
let ileak_na = -i(vstore) * 1e9
echo "ileak_na = $&ileak_na"
.endc

.end
