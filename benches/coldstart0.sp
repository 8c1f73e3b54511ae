coldstart0: 0 dBm available from an empty store into 1 Mohm, until power-good

* 1 mW available into 50 ohm
.param vpk=0.6325

.include benches/coldstart_body.spice

.end
