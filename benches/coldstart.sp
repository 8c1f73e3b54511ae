coldstart: -10 dBm available from an empty store into 1 Mohm, until power-good

* 100 uW available into 50 ohm
.param vpk=0.2

.include benches/coldstart_body.spice

* the table at 10 ns, which is all that the rise needs
.option interp

.control
set wr_singlescale
set wr_vecnames
stop when v(rise) > 0
tran 10n 110u 0 80p uic
wrdata coldstart.txt v(store) v(pg)
.endc

.end
