* Model fit: the RF path with its store held at vhold, for the current it delivers there.
* The driver (measure/modelbench.py) sets vpk, freq and vhold and runs the transient.

Xsource rf 0 rfsource vpk={vpk} freq={freq} ramp=20n
Xmatch rf rfin 0 lmatch
Xrect rfin store w1 w2 w3 w4 w5 w6 0 rectifier
Xwells w1 w2 w3 w4 w5 w6 0 wells
Vhold store 0 {vhold}

* pumped nodes at their share of the output
.ic v(xrect.b1)={vhold/3} v(xrect.b2)={2*vhold/3}
+ v(xrect.a1)={vhold/6} v(xrect.a2)={vhold/2} v(xrect.a3)={5*vhold/6}

.option method=trap reltol=1e-3
.save i(vhold)
