Bias mirror alone: output currents over the reference, outputs held where they work

.include benches/sources.spice

Vstore store 0 {vdd}

* reference, read in its lead
Xref store ibias_source refbias i0={ibias}
Vreference ibias_source ibias 0

* nb_ota sits at 0.81 V and nb_pg at 0.52 V with store at 1.2 V and pg high (operating point of
* the housekeeping blocks at tt, schematic).
Xbias store ibias nb_ota nb_pg 0 bias
Vnb_ota nb_ota 0 0.8
Vnb_pg nb_pg 0 0.5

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
