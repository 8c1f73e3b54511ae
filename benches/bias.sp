Bias mirror alone: output currents over the reference, outputs held at the levels they work at

.include benches/sources.spice

Vstore store 0 {vdd}

* reference, read in its lead
Xref store ibias_source refbias i0={ibias}
Vreference ibias_source ibias 0

* Outputs at 0.6 V: the OTA's Mbias gate and power-good's tail node both sit near it at the onset.
Xbias store ibias nb_ota nb_pg 0 bias
Vnb_ota nb_ota 0 0.6
Vnb_pg nb_pg 0 0.6

.control
op
let reference = i(vreference)
let ota_ratio = -i(vnb_ota) / reference
let pg_ratio = -i(vnb_pg) / reference
let reference_na = reference * 1e9
if reference > 0
  echo reference_na = $&reference_na
  echo ota_ratio = $&ota_ratio
  echo pg_ratio = $&pg_ratio
end
.endc

.end
