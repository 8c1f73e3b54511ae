* Band-edge efficiency against available power, shared by band880 and band960
* The deck sets .param frequency and includes this body, which writes band.txt.
* In an included file ngspice takes a $ after a blank for the start of a comment, so every
* substitution here follows an equals sign.

.include benches/sources.spice

* vpk^2/(8*50 ohm) = 100 uW
.param vpk=0.2 vstart=0.45

Xsource rf 0 rfsource vpk={vpk} freq={frequency} ramp=20n
Xmatch rf match 0 lmatch
Xrect match store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells
Xstore store 0 storage
Rload store 0 20k

.ic v(store)={vstart} v(xrect.b1)={vstart/3} v(xrect.b2)={2*vstart/3}
+ v(xrect.a1)={vstart/6} v(xrect.a2)={vstart/2} v(xrect.a3)={5*vstart/6}

.control
set wr_singlescale
set wr_vecnames

* final level of the store from three equally spaced points of a short run
tran 20p 1.5u 0 20p
meas tran early avg v(store) from=0.4u to=0.5u
meas tran middle avg v(store) from=0.9u to=1u
meas tran late avg v(store) from=1.4u to=1.5u
let bend = early + late - 2 * middle
let level = late
if abs(bend) > 1e-4
  let level = (early * late - middle * middle) / bend
end
if level < 0.5 * late | level > 2 * late
  let level = late
end
echo "start store $&level"
alterparam vstart=$&level
destroy all

* settled runs, each from the level the last one was heading for, until the store stops moving
set settled = 0
repeat 3
  if ($settled = 0)
    reset
    tran 20p 4u 0 20p
    meas tran early avg v(store) from=1.9u to=2u
    meas tran middle avg v(store) from=2.9u to=3u
    meas tran late avg v(store) from=3.9u to=4u
    let drift = abs(late - middle) / late
    echo "settled store $&late drift_per_us $&drift"
    if drift < 1e-3
      set settled = 1
      wrdata band.txt v(rf) i(v.xsource.vport) v(xsource.emf) v(store)
    else
      let bend = early + late - 2 * middle
      let level = late
      if abs(bend) > 1e-4
        let level = (early * late - middle * middle) / bend
      end
      if level < 0.9 * late | level > 1.1 * late
        let level = late
      end
      alterparam vstart=$&level
      destroy all
    end
  end
end
.endc
