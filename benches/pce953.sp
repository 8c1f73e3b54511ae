pce953: -10 dBm delivered at 953 MHz into 20 kohm

.include benches/sources.spice

.param vpk=0.95 vstart=0.45 period={1/953e6}

Xsource rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Xmatch rf match 0 lmatch
Vin match rfin 0
Xrect rfin store 0 rectifier
Xstore store 0 storage
Rload store 0 20k

* Pumped nodes start at their share of the output, so only the output's own time constant is left.
.ic v(store)={vstart} v(xrect.b1)={vstart/3} v(xrect.b2)={2*vstart/3}
+ v(xrect.a1)={vstart/6} v(xrect.a2)={vstart/2} v(xrect.a3)={5*vstart/6}

.control
set wr_singlescale
set wr_vecnames
set amplitude = 0.95
set start = 0.45
set found = 0

* delivered-power search
repeat 4
  if $found = 0
    alterparam vpk = $amplitude
    alterparam vstart = $start
    reset
    tran 20p 2u 0 20p
    let power = v(rf) * i(v.xsource.vport)
    meas tran delivered avg power from=1.5u to=2u
    meas tran settled avg v(store) from=1.9u to=2u
    let error = abs(10 * log10(delivered / 1e-4))
    let next_amplitude = $amplitude * sqrt(1e-4 / delivered)
    let next_start = settled * sqrt(1e-4 / delivered)
    echo search vpk $amplitude store $&settled error_db $&error
    set amplitude = "$&next_amplitude"
    set start = "$&next_start"
    if error < 0.03
      set found = 1
    end
    destroy all
  end
end

* final run for the post script
alterparam vpk = $amplitude
alterparam vstart = $start
reset
tran 20p 6u 0 20p
wrdata pce953.txt v(rf) i(v.xsource.vport) v(rfin) i(vin) v(store) v(xrect.a1) v(xrect.b1) v(xrect.a2) v(xrect.b2) v(xrect.a3)
.endc

.end
