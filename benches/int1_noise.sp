* int1_noise: first integrator closed around OTA1, noise referred to the modulator input

.include $ROOT/spice/integrator.spice

* supplies
vsupply vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
xbias vdd 0 pd pdb nbias pbias ncomp bias_ok bias
cok bias_ok 0 10f

* common mode and references
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vrefhigh vrefp_source 0 {vrefp}
rrefhigh vrefp_source vrefp 100
vreflow vrefn_source 0 {vrefn}
rreflow vrefn_source vrefn 100

* differential input about vcm, from one source
vinput drive 0 dc 0 ac 1
einplus inp vcm drive 0 0.5
einminus inn vcm drive 0 -0.5

* DAC between pulses, which holds its resistors at vcm
vq q 0 {vdd}
vqb qb 0 0
vwindow window 0 0
xdac vdd 0 q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n dac

* first integrator, built from its network to reach the summing nodes
xnetwork inp inn dac1p dac1n sump sumn x1p x1n rst rstb vdd 0 integrator1_network
xota vdd 0 sumn sump x1p x1n vcm nbias pbias pd pdb ota1

* The integrators have no DC point of their own, so large inductors hold one, across the caps of the
* first and between the outputs of the second. They are open from 0.1 Hz up.
lholdp x1p sump 1e15
lholdn x1n sumn 1e15

* load, the second integrator with its DAC resistors at vcm
xint2 vdd 0 x1p x1n dac2p dac2n x2p x2n vcm nbias pbias pd pdb rst rstb integrator2
ccmpp x2p 0 35f
ccmpn x2n 0 35f
lhold2 x2p x2n 1e15

.options method=gear reltol=1e-4
.control
op
* the sweep runs a little past both band edges, and the script integrates over the band exactly
noise v(x1p, x1n) vinput dec 50 7.5 2100
setplot noise1
wrdata int1_noise.txt inoise_spectrum
.endc
