* ota1_offset: input-referred offset of the first integrator OTA, one mismatch sample

.include $ROOT/spice/integrator.spice

* supplies, both integrators held in reset
vsupply vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
xbias vdd 0 pd pdb nbias pbias ncomp bias_ok bias
cok bias_ok 0 10f

* common mode, references and inputs, all at vcm
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vrefhigh vrefp_source 0 {vrefp}
rrefhigh vrefp_source vrefp 100
vreflow vrefn_source 0 {vrefn}
rreflow vrefn_source vrefn 100
vinplus inp_source 0 {vcm}
rinplus inp_source inp 100
vinminus inn_source 0 {vcm}
rinminus inn_source inn 100

* DAC between pulses, which holds its resistors at vcm
vq q 0 {vdd}
vqb qb 0 0
vwindow window 0 0
xdac vdd 0 q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n dac

* In reset each OTA is a unity follower through its switches, and no current flows in the
* resistors, so the differential output of the first integrator is its OTA's offset.
xint1 vdd 0 inp inn dac1p dac1n x1p x1n vcm nbias pbias pd pdb rst rstb integrator1
xint2 vdd 0 x1p x1n dac2p dac2n x2p x2n vcm nbias pbias pd pdb rst rstb integrator2
ccmpp x2p 0 35f
ccmpn x2n 0 35f

.options method=gear reltol=1e-4
.control
op
let offset_mv = (v(x1p) - v(x1n))*1e3
let output_cm = (v(x1p) + v(x1n))/2
print offset_mv output_cm
.endc
