* dac_switch: on-resistance of the vcm switches between pulses

vsupply vdd 0 {vdd}
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vrefhigh vrefp_source 0 {vrefp}
rrefhigh vrefp_source vrefp 100
vreflow vrefn_source 0 {vrefn}
rreflow vrefn_source vrefn 100

* window low holds every output at vcm; the logic inputs come through 1 kOhm
vq q_source 0 {vdd}
rq q_source q 1k
cq q 0 20f
vqb qb_source 0 0
rqb qb_source qb 1k
cqb qb 0 20f
vwindow window_source 0 0
rwindow window_source window 1k
cwindow window 0 20f
xdac vdd 0 q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n dac

* test currents, swept through zero together
itest1p 0 dac1p 0
itest1n 0 dac1n 0
itest2p 0 dac2p 0
itest2n 0 dac2n 0

.control
* Each sweep opens a new plot, so the results are kept in variables. The voltage is taken against
* the vcm pin, so the source resistance of vcm is not counted in the switch.
dc itest1p -5u 5u 10u
let r = (v(dac1p)[1] - v(vcm)[1] - v(dac1p)[0] + v(vcm)[0]) / 10u
set r1p = $&r
dc itest1n -5u 5u 10u
let r = (v(dac1n)[1] - v(vcm)[1] - v(dac1n)[0] + v(vcm)[0]) / 10u
set r1n = $&r
dc itest2p -2u 2u 4u
let r = (v(dac2p)[1] - v(vcm)[1] - v(dac2p)[0] + v(vcm)[0]) / 4u
set r2p = $&r
dc itest2n -2u 2u 4u
let r = (v(dac2n)[1] - v(vcm)[1] - v(dac2n)[0] + v(vcm)[0]) / 4u
set r2n = $&r
let ron = max($r1p, $r1n)
let ron2 = max($r2p, $r2n)
echo "ron_ohm = $&ron"
echo "ron2_ohm = $&ron2"
.endc
.end
