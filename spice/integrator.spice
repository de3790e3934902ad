* Integrators of the loop filter, each an OTA with its input and DAC resistors and integrating caps
* The networks around the OTAs are subcircuits of their own, so that the OTA benches break the loop
* at the OTA inputs with exactly these parts.

* first integrator's input resistor, 16 units of 25 kOhm (400 kOhm)
.subckt rin1 a b vss
xr1 a n1 vss rppd w=0.5u l=48.955u
xr2 n1 n2 vss rppd w=0.5u l=48.955u
xr3 n2 n3 vss rppd w=0.5u l=48.955u
xr4 n3 n4 vss rppd w=0.5u l=48.955u
xr5 n4 n5 vss rppd w=0.5u l=48.955u
xr6 n5 n6 vss rppd w=0.5u l=48.955u
xr7 n6 n7 vss rppd w=0.5u l=48.955u
xr8 n7 n8 vss rppd w=0.5u l=48.955u
xr9 n8 n9 vss rppd w=0.5u l=48.955u
xr10 n9 n10 vss rppd w=0.5u l=48.955u
xr11 n10 n11 vss rppd w=0.5u l=48.955u
xr12 n11 n12 vss rppd w=0.5u l=48.955u
xr13 n12 n13 vss rppd w=0.5u l=48.955u
xr14 n13 n14 vss rppd w=0.5u l=48.955u
xr15 n14 n15 vss rppd w=0.5u l=48.955u
xr16 n15 b vss rppd w=0.5u l=48.955u
.ends rin1

* its DAC resistor, 3 units (75 kOhm)
.subckt rdac1 a b vss
xr1 a n1 vss rppd w=0.5u l=48.955u
xr2 n1 n2 vss rppd w=0.5u l=48.955u
xr3 n2 b vss rppd w=0.5u l=48.955u
.ends rdac1

* integrating cap, 24.4 pF as four squares, bottom plate on the output
.subckt cint1 top bottom
xc1 top bottom cap_cmim w=63.72u l=63.72u
xc2 top bottom cap_cmim w=63.72u l=63.72u
xc3 top bottom cap_cmim w=63.72u l=63.72u
xc4 top bottom cap_cmim w=63.72u l=63.72u
.ends cint1

* second integrator's resistors, one meandered rppd each
* Only their ratio to C2 and to each other matters here, and one instance simulates far faster than twenty.
.subckt rin2 a b vss
xr a b vss rppd w=0.5u l=984.37u
.ends rin2

.subckt rdac2 a b vss
xr a b vss rppd w=0.5u l=565.89u
.ends rdac2

* integrating cap, 13.0 pF as four squares, bottom plate on the output
.subckt cint2 top bottom
xc1 top bottom cap_cmim w=46.5u l=46.5u
xc2 top bottom cap_cmim w=46.5u l=46.5u
xc3 top bottom cap_cmim w=46.5u l=46.5u
xc4 top bottom cap_cmim w=46.5u l=46.5u
.ends cint2

* reset switch across a cap
* L = 0.5u for the lower threshold, the gates see only about 0.48 V of drive at vcm
.subckt reset_switch a b rst rstb vdd vss
xn a rst b vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp a rstb b vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends reset_switch

* network around OTA1: input (400 kOhm) and DAC (75 kOhm) resistors into the summing nodes,
* caps and reset switches from the summing nodes to the outputs
.subckt integrator1_network inp inn dacp dacn sump sumn outp outn rst rstb vdd vss
xrinp inp sump vss rin1
xrinn inn sumn vss rin1
xrdacp dacp sump vss rdac1
xrdacn dacn sumn vss rdac1
xcp sump outp cint1
xcn sumn outn cint1
xrstp sump outp rst rstb vdd vss reset_switch
xrstn sumn outn rst rstb vdd vss reset_switch

* wire estimates
cwsp sump vss 5f
cwsn sumn vss 5f
.ends integrator1_network

* network around OTA2: input (500 kOhm) and DAC (287.5 kOhm) resistors into the summing nodes,
* caps and reset switches from the summing nodes to the outputs
.subckt integrator2_network inp inn dacp dacn sump sumn outp outn rst rstb vdd vss
xrinp inp sump vss rin2
xrinn inn sumn vss rin2
xrdacp dacp sump vss rdac2
xrdacn dacn sumn vss rdac2
xcp sump outp cint2
xcn sumn outn cint2
xrstp sump outp rst rstb vdd vss reset_switch
xrstn sumn outn rst rstb vdd vss reset_switch

* wire estimates
cwsp sump vss 5f
cwsn sumn vss 5f
.ends integrator2_network

.subckt integrator1 vdd vss inp inn dacp dacn outp outn vcm nbias pbias pd pdb rst rstb
xnetwork inp inn dacp dacn sump sumn outp outn rst rstb vdd vss integrator1_network

* amplifier, sump to its inverting input
xota vdd vss sumn sump outp outn vcm nbias pbias pd pdb ota1
.ends integrator1

.subckt integrator2 vdd vss inp inn dacp dacn outp outn vcm nbias pbias pd pdb rst rstb
xnetwork inp inn dacp dacn sump sumn outp outn rst rstb vdd vss integrator2_network

* amplifier, sump to its inverting input
xota vdd vss sumn sump outp outn vcm nbias pbias pd pdb ota2
.ends integrator2
