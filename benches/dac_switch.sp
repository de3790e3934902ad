* dac_switch: on-resistance of the vcm switches between pulses

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vrefhigh vrefp 0 {vrefp}
vreflow vrefn 0 {vrefn}

* window low holds every output at vcm
vq q 0 {vdd}
vqb qb 0 0
vwindow window 0 0
xdac vdd 0 q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n dac

* test currents, swept through zero together
itest1p 0 dac1p 0
itest1n 0 dac1n 0
itest2p 0 dac2p 0
itest2n 0 dac2n 0

.control
* each sweep opens a new plot, so the results are kept in variables
dc itest1p -5u 5u 10u
let r = (v(dac1p)[1] - v(dac1p)[0]) / 10u
set r1p = $&r
dc itest1n -5u 5u 10u
let r = (v(dac1n)[1] - v(dac1n)[0]) / 10u
set r1n = $&r
dc itest2p -2u 2u 4u
let r = (v(dac2p)[1] - v(dac2p)[0]) / 4u
set r2p = $&r
dc itest2n -2u 2u 4u
let r = (v(dac2n)[1] - v(dac2n)[0]) / 4u
set r2n = $&r
let ron = max($r1p, $r1n)
let ron2 = max($r2p, $r2n)
echo "ron_ohm = $&ron"
echo "ron2_ohm = $&ron2"
.endc
.end
