* int2_noise: second integrator closed around OTA2, noise referred to its own input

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

* OTA1's outputs as an ideal differential source about vcm
vinput drive 0 dc 0 ac 1
einplus x1p vcm drive 0 0.5
einminus x1n vcm drive 0 -0.5

* DAC between pulses, which holds its resistors at vcm
vq q 0 {vdd}
vqb qb 0 0
vwindow window 0 0
xdac vdd 0 q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n dac

* second integrator, built from its network to reach the summing nodes
xnetwork x1p x1n dac2p dac2n sump sumn x2p x2n rst rstb vdd 0 integrator2_network
xota vdd 0 sumn sump x2p x2n vcm nbias pbias pd pdb ota2
lholdp x2p sump 1e15
lholdn x2n sumn 1e15

* load, the comparator's inputs
ccmpp x2p 0 35f
ccmpn x2n 0 35f

.options method=gear reltol=1e-4
.control
op
noise v(x2p, x2n) vinput dec 50 7.5 2100
setplot noise1
wrdata int2_noise.txt inoise_spectrum
.endc
