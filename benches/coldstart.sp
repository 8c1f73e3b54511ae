coldstart: -10 dBm available from an empty store into 1 Mohm, until power-good

* 100 uW available into 50 ohm
.param vpk=0.2

.include benches/coldstart_body.spice

.end
