storage: capacitance from a 1 uA charge ramp

* 1 uA from the supply into store from 1 us; 1 Tohm gives the operating point a path to gnd
* and takes 40 fA at the end of the ramp.
Vsupply supply 0 {vdd}
Icharge supply store pwl(0 0 1u 0 1.01u 1u)
Rpath store 0 1T
Xstore store 0 storage

* The ramp is read on a 0.1 us grid, 2 us and 10 us in, so no failed measure can leave an old
* value behind.
.control
tran 0.1u 10u
linearize v(store)
let rise = v(store)[100] - v(store)[20]
let capacitance_pf = 1e-6 * 8e-6 / rise * 1e12
echo "capacitance_pf = $&capacitance_pf"
.endc

.end
