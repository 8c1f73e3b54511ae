band880: -10 dBm available at 880 MHz into 20 kohm, same match

.param frequency=880e6
.include benches/band.spice

.end
