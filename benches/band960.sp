band960: -10 dBm available at 960 MHz into 20 kohm, same match

.param frequency=960e6
.include benches/band.spice

.end
