* UHF harvester top level
* The substrate is gnd.

.subckt harvester rf store pg vref ibias gnd

* RF path
Xmatch rf rfin gnd lmatch
Xrect rfin store w1 w2 w3 w4 w5 w6 gnd rectifier
Xwells w1 w2 w3 w4 w5 w6 gnd wells
Xstore store gnd storage

* thresholds
Xdiv store tap_pg tap_lim gnd divider
Xbias store ibias nb_ota nb_pg gnd bias

* limiter
Xota store tap_lim vref gate nb_ota gnd gnd ota
Xshunt store gate gnd shunt

* power-good
Xpg store tap_pg vref nb_pg pg pg_n gnd pgood

.ends harvester
