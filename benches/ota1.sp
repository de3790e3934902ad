* ota1: first integrator OTA in its integrator, DC gain and loop margins

.include $ROOT/spice/integrator.spice

* supplies, the OTA on its own source to read its current
vsupply vdd 0 {vdd}
vamp vdd_ota 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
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

* the first integrator's network, with the loop broken at the OTA inputs
xnetwork inp inn dac1p dac1n sump sumn outp outn rst rstb vdd 0 integrator1_network

* The open integrators have no DC point of their own, so large inductors hold one, across the caps here
* and between the outputs of the other integrator. They are open from 0.1 Hz up.
lholdp outp sump 1e15
lholdn outn sumn 1e15

* Loop break at the OTA inputs, so their capacitance loads the summing nodes as in the integrator.
* The series sources inject a test voltage, the current sources a test current, one at a time, and
* the two results combine into the loop gain (Middlebrook's method with Tian's combination).
vtestp amp_inp sumn dc 0 ac 0.5
vtestn amp_inn sump dc 0 ac -0.5
itestp 0 amp_inp dc 0 ac 0
itestn 0 amp_inn dc 0 ac 0

* The OTA's vcm pin has its own source, which drives the common-mode loop.
vcmref amp_vcm vcm dc 0 ac 0

xota vdd_ota 0 amp_inp amp_inn outp outn amp_vcm nbias pbias pd pdb ota1

* loads, the second integrator with its DAC resistors at vcm
xint2 vdd 0 outp outn dac2p dac2n x2p x2n vcm nbias pbias pd pdb rst rstb integrator2
ccmpp x2p 0 35f
ccmpn x2n 0 35f
lhold2 x2p x2n 1e15

* The network again on its own, one summing node driven and every other pin held at vcm by a source of its
* own, so that it leaves the loop above alone. Against the cap alone it gives the summing node's parasitics.
vsumhold sum_hold 0 {vcm}
vsumtest sum_test sum_hold dc 0 ac 1
xsumnetwork sum_hold sum_hold sum_hold sum_hold sum_test sum_hold sum_hold sum_hold rst rstb vdd 0 integrator1_network
vcaptest cap_test sum_hold dc 0 ac 1
xsumcap cap_test sum_hold cint1

.options method=gear reltol=1e-4
* A starting guess for the bias lines only: at ss MOS with bcs passives, 1.08 V and -20 C the first
* operating point found none from zero, with its lines held by 1e15 H. Their start from zero is
* bias_start's.
.nodeset v(nbias)=0.3 v(pbias)=0.7 v(ncomp)=0.3
.control
op
let current_ua = -i(vamp)*1e6
print current_ua
* the input pair runs in weak inversion, saturated from about four thermal voltages across it
let pair_vds_v = v(xota.drainp) - v(xota.tail)
print pair_vds_v

ac dec 20 0.1 1g
alter vtestp acmag = 0
alter vtestn acmag = 0
alter itestp acmag = 0.5
alter itestn acmag = -0.5
ac dec 20 0.1 1g
alter itestp acmag = 0
alter itestn acmag = 0
alter vcmref acmag = 1
ac dec 20 0.1 1g

setplot ac1
* Voltage injection gives tv = -vy/vx, current injection ti = iy/ix, with x the OTA side of the break
* and y the network side. Then loop = (tv ti - 1)/(tv + ti + 2).
let tv = -(v(sumn) - v(sump))/(v(amp_inp) - v(amp_inn))
let iy = ac2.vtestp#branch - ac2.vtestn#branch
let ti = iy/(1 - iy)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = (v(outp) - v(outn))/(v(amp_inp) - v(amp_inn))

* The phases are unwrapped from 0.1 Hz and brought to within half a turn there.
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf
let pm_deg = 180 + loop_phase
* a margin is only known modulo a turn
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz

* the loop must not come back above 0 dB past its crossing
let late_from = 3*ugf
meas ac late_gain_db max loop_db from=$&late_from to=1g
print late_gain_db
* The OTA's own gain-bandwidth gm1/Cc, from its gain at 10 kHz with the dominant pole taken out, and the
* summing node's capacitance apart from the integrating cap: the OTA's input, per side, and the network's
* parasitics. Both go into the loop model.
meas ac gain_10k_db find gain_db at=10e3
let gbw_mhz = 10e-3*10^(gain_10k_db/20)/sqrt(1 - 10^((gain_10k_db - dc_gain_db)/10))
let input_cap = -imag((vtestp#branch - vtestn#branch)/(v(amp_inp) - v(amp_inn)))/(2*pi*frequency)
let network_cap = imag(vcaptest#branch - vsumtest#branch)/(2*pi*frequency)
let sum_cap = (input_cap + network_cap)*1e12
meas ac sum_cap_pf find sum_cap at=10e3
print gbw_mhz
* loop gain and phase for the datasheet's plots
wrdata ota1_loop.txt loop_db loop_deg

setplot ac3
* The CMFB amplifier sees vcm against the sensed output common mode, so its loop gain is
* cms/(vcm - cms) with vcm driven.
let cm_loop = v(xota.cms)/(v(amp_vcm) - v(xota.cms))
let cm_db = db(cm_loop)
let cm_deg = 180/pi*cph(cm_loop)
let cm_deg = cm_deg - 360*floor((cm_deg[0] + 180)/360)
meas ac cm_ugf when cm_db=0 fall=1
meas ac cm_phase find cm_deg at=cm_ugf
let cm_pm_deg = 180 + cm_phase
let cm_pm_deg = cm_pm_deg - 360*floor((cm_pm_deg + 180)/360)
let cm_ugf_mhz = cm_ugf/1e6
print cm_pm_deg cm_ugf_mhz
.endc
