pce953: -10 dBm delivered at 953 MHz into 20 kohm

.include benches/sources.spice

.param vpk=0.24 vstart=0.45

Xsource rf 0 rfsource vpk={vpk} freq=953e6 ramp=20n
Xmatch rf match 0 lmatch
Vin match rfin 0
Xrect rfin store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells
Xstore store 0 storage
Rload store 0 20k

* Pumped nodes start at their share of the output, so only the output's own time constant is left.
.ic v(store)={vstart} v(xrect.b1)={vstart/3} v(xrect.b2)={2*vstart/3}
+ v(xrect.a1)={vstart/6} v(xrect.a2)={vstart/2} v(xrect.a3)={5*vstart/6}

.control
set wr_singlescale
set wr_vecnames
set amplitude = 0.24
set start = 0.45
set found = 0

* delivered-power search
repeat 3
  if $found = 0
    alterparam vpk = $amplitude
    alterparam vstart = $start
    reset
    tran 20p 1.5u 0 20p
    let power = v(rf) * i(v.xsource.vport)
    meas tran delivered avg power from=1u to=1.5u
    meas tran early avg v(store) from=0.4u to=0.5u
    meas tran middle avg v(store) from=0.9u to=1u
    meas tran late avg v(store) from=1.4u to=1.5u

    * The store settles as one exponential, so three equally spaced levels give its final value.
    let bend = early + late - 2 * middle
    let settled = late
    if abs(bend) > 1e-4
      let settled = (early * late - middle * middle) / bend
    end
    if settled < 0.5 * late | settled > 2 * late
      let settled = late
    end
    let error = abs(10 * log10(delivered / 1e-4))
    let next_amplitude = $amplitude * sqrt(1e-4 / delivered)
    let next_start = settled * sqrt(1e-4 / delivered)
    echo search vpk $amplitude store $&settled error_db $&error
    set amplitude = "$&next_amplitude"
    set start = "$&next_start"
    if error < 0.05
      set found = 1
    end
    destroy all
  end
end

* Settled runs: the store starts where the last one was heading and the source is trimmed
* again until the settled delivered power is on target.
set final = 0
repeat 3
  if $final = 0
    alterparam vpk = $amplitude
    alterparam vstart = $start
    reset
    tran 20p 4u 0 20p
    let power = v(rf) * i(v.xsource.vport)
    meas tran delivered avg power from=3u to=4u
    meas tran early avg v(store) from=1.9u to=2u
    meas tran middle avg v(store) from=2.9u to=3u
    meas tran late avg v(store) from=3.9u to=4u
    let bend = early + late - 2 * middle
    let settled = late
    if abs(bend) > 1e-4
      let settled = (early * late - middle * middle) / bend
    end
    if settled < 0.9 * late | settled > 1.1 * late
      let settled = late
    end
    let error = abs(10 * log10(delivered / 1e-4))
    echo settled vpk $amplitude store $&late error_db $&error
    if error < 0.07
      set final = 1
      wrdata pce953.txt v(rf) i(v.xsource.vport) v(rfin) i(vin) v(store) v(xrect.a1) v(xrect.b1) v(xrect.a2) v(xrect.b2) v(xrect.a3)
    else
      let next_amplitude = $amplitude * sqrt(1e-4 / delivered)
      let next_start = settled * sqrt(1e-4 / delivered)
      set amplitude = "$&next_amplitude"
      set start = "$&next_start"
      destroy all
    end
  end
end
.endc

.end
