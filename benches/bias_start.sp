* bias_start: bias from all nodes at zero, supply ramp with pd high, then pd released

.param tramp=1u trelease=3u tstop=15u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
* pd follows the supply until released, as the macro requires during the ramp
vpd pdin 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+5n} 0)
rpd pdin pd 1k
vpdb pdbin 0 pwl(0 0 {trelease} 0 {trelease+5n} {vdd})
rpdb pdbin pdb 1k

xbias vdd 0 pd pdb nbias pbias ncomp bias_ok bias

* gate load of the macro's mirrors, about 110 NMOS and 50 PMOS units
xloadn sinkd nbias 0 0 sg13_lv_nmos w=220u l=2u ng=110 as=75p ad=75p ps=440u pd=440u
xloadp sourced pbias vdd vdd sg13_lv_pmos w=200u l=2u ng=50 as=68p ad=68p ps=400u pd=400u
vsink sinkd 0 {vcm}
vsource sourced 0 {vcm}
* the monostable comparator's tail and gain stage on their own line, 75 units
xloadc compd ncomp 0 0 sg13_lv_nmos w=150u l=2u ng=75 as=51p ad=51p ps=300u pd=300u
vcomp compd 0 {vcm}
cok bias_ok 0 10f

.options method=gear reltol=1e-4
.control
save i(vsink) i(vcomp) v(bias_ok) v(pd) v(vdd)
tran 5n 15u uic
meas tran final find i(vsink) at=14.5u
let target = 0.9*final
meas tran t90 when i(vsink)=target cross=last
meas tran supply find v(vdd) at=14.5u
let okhalf = 0.5*supply
meas tran tok when v(bias_ok)=okhalf rise=last
meas tran trel when v(pd)=okhalf fall=1
let settle_us = (max(t90, tok) - trel)*1e6
print settle_us
let unit_ua = -final*1e6/110
print unit_ua
* the comparator's line is not watched by bias_ok, so it must settle well before the release
meas tran comp_final find i(vcomp) at=14.5u
let comp_target = 0.99*comp_final
meas tran tcomp when i(vcomp)=comp_target cross=last
let comparator_settle_us = (tcomp - trel)*1e6
let comparator_unit_ua = -comp_final*1e6/75
print comparator_settle_us comparator_unit_ua
.endc
