* Second integrator OTA: two-stage Miller, NMOS input, CMFB on the first-stage loads
.subckt ota2 vdd vss inp inn outp outn vcm nbias pbias pd pdb

* input pair and tail, 5 units with one for the cascode bias
* OTA2's noise and bandwidth have room, so its pair runs at 4 units for the power at the fast corner.
* L = 2u for the low threshold of long devices, which leaves the tail about 0.25 V at vcm = 0.6 V (ss, 1.08 V, -20 C)
xin1 drainp inp tail vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
xin2 drainn inn tail vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
xtail tail nbias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u

* input cascodes
* NMOS output conductance hardly falls with length here (halo implants), so without them the first
* stage gives only about 30 dB.
xcas1 stage1p cascode drainp vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
xcas2 stage1n cascode drainn vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u

* cascode bias, a unit through a replica diode and 150 kOhm into the tail
* The input pair keeps about 0.15 V across it, tied to the tail, so it follows vcm and the corners.
* The unit times the bias block's resistor is PTAT, so the drop moves only with temperature.
xcbias cascode pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdiode cascode cascode cshift vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcshift cshift tail vss rppd w=0.5u l=295.1u

* first-stage loads, three times the CMFB diode
* The whole load current follows the CMFB, so it tracks the tail without a fixed PMOS share.
* L = 1u keeps the gate cap on cmfb small, the CM loop has its second pole there.
xload1 stage1p cmfb vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xload2 stage1n cmfb vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* second stage, 3 units a side, twice the pulse current at slow
* It must deliver the DAC pulses, about 1 uA a side through C2. L = 0.5u on the driver for a high second pole.
xdrive1 outp stage1p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xdrive2 outn stage1n vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xsink1 outp nbias vss vss sg13_lv_nmos w=6u l=2u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xsink2 outn nbias vss vss sg13_lv_nmos w=6u l=2u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* Miller compensation, 1.5 pF, 25 kOhm nulling resistor (about twice 1/gm of the driver)
xrz1 stage1p zeron1 vss rppd w=0.5u l=48.955u
xrz2 stage1n zeron2 vss rppd w=0.5u l=48.955u
xcc1 zeron1 outp cap_cmim w=31.57u l=31.57u
xcc2 zeron2 outn cap_cmim w=31.57u l=31.57u

* output common-mode sense, 1 MOhm a side to keep the differential load light
* The bypass caps cancel the pole of the sense resistors with the CMFB gate.
xrs1 outp cms vss rppd w=0.5u l=1968.8u
xrs2 outn cms vss rppd w=0.5u l=1968.8u
xcs1 cms outp cap_cmim w=7u l=7u
xcs2 cms outn cap_cmim w=7u l=7u

* CMFB amplifier, 2 units, its sense-side diode sets the loads
xcm1 cmfb cms cmtail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcm2 cmref vcm cmtail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmtail cmtail nbias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xcmd1 cmfb cmfb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmd2 cmref cmref vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps
* The bias block clamps nbias and pbias as well, the local clamp keeps the sinks off on their own.
xoff1 stage1p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff2 stage1n pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff3 cmfb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff4 nbias pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
cw1 stage1p vss 5f
cw2 stage1n vss 5f
cw3 outp vss 10f
cw4 outn vss 10f
cw5 cms vss 3f
cw6 cmfb vss 3f
cw7 cascode vss 3f
.ends ota2
