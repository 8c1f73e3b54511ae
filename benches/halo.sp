halo: |Vth| of the rectifier's lv PMOS at its length against minimum length

* constant-current threshold at 100 nA * W/L with |Vds| = 50 mV
.param length=0.13u
Vsource source 0 0
Vgate gate 0 0
Vdrain drain 0 -0.05
XM1 drain gate source source sg13_lv_pmos w=10u l={length}

.control
dc Vgate 0 -1.2 -0.001
meas dc vth_short find v(gate) when i(vdrain)=1.0e-7*10/0.13
let short_mv = -1000 * vth_short
echo "vth_min_length_mv = $&short_mv"

alterparam length=0.5u
reset
dc Vgate 0 -1.2 -0.001
meas dc vth_long find v(gate) when i(vdrain)=1.0e-7*10/0.5
let long_mv = -1000 * vth_long
echo "vth_rectifier_mv = $&long_mv"
.endc
.end
