* First integrator OTA: two-stage Miller, NMOS input, split first-stage loads with CMFB on a small part
.subckt ota1 vdd vss inp inn outp outn vcm nbias pbias pd pdb

* input pair, 1536 um2 a device for its 1/f noise and offset
* L = 2u and a wide device for a short channel transit time and a low threshold: the pair runs in weak
* inversion with 0.1 to 0.2 V of gate-source voltage, so the tail keeps 0.39 V at vcm even at slow.
xin1 drainp inp tail vss sg13_lv_nmos w=768u l=2u ng=48 as=261.12p ad=261.12p ps=1568.64u pd=1568.64u
xin2 drainn inn tail vss sg13_lv_nmos w=768u l=2u ng=48 as=261.12p ad=261.12p ps=1568.64u pd=1568.64u

* tail, 9 units with one for the cascode bias
xtail tail nbias vss vss sg13_lv_nmos w=18u l=2u ng=9 as=6.12p ad=6.12p ps=42.12u pd=42.12u

* input cascodes
* NMOS output conductance hardly falls with length here (halo implants), so without them the first
* stage gives only about 30 dB.
xcas1 stage1p cascode drainp vss sg13_lv_nmos w=24u l=2u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
xcas2 stage1n cascode drainn vss sg13_lv_nmos w=24u l=2u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u

* cascode bias, a unit through a replica diode and 125 kOhm into the tail
* The input pair keeps about 0.12 V across it, tied to the tail, so it follows vcm and the corners.
* A larger drop would leave too little for the cascodes at 85 C and 1.08 V.
* The unit times the bias block's resistor is PTAT, so the drop moves only with temperature.
xcbias cascode pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdiode cascode cascode cshift vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcshift cshift tail vss rppd w=0.5u l=245.88u

* fixed loads, 6 fingers against 4 of their diode, 3 uA of the pair's 4 uA
* L = 20u for their 1/f noise. Their gate sits on the static node pload, away from the CM loop.
xload1 stage1p pload vdd vdd sg13_lv_pmos w=36u l=20u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u
xload2 stage1n pload vdd vdd sg13_lv_pmos w=36u l=20u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u
xpdiode pload pload vdd vdd sg13_lv_pmos w=24u l=20u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u

* load diode current, 2 units through a scaled copy of the input pair
* Each gate device has the pair's finger at the pair's current density. With the inputs too low for
* the pair, the copies starve in the same ratio and the fixed loads stay below the pair's current, so
* the integrator in reset can't latch with its outputs at vss. With the inputs high the copies only
* go into triode, while the units below them still sink their current.
xgate1 pload inp gatetail vss sg13_lv_nmos w=96u l=2u ng=6 as=32.64p ad=32.64p ps=196.08u pd=196.08u
xgate2 pload inn gatetail vss sg13_lv_nmos w=96u l=2u ng=6 as=32.64p ad=32.64p ps=196.08u pd=196.08u
xgatetail gatetail nbias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* CMFB share of the loads, 2 fingers against 3 of the CMFB diode, 1 uA nominal
* It spans 0 to 2 uA, a quarter of the pair's current either way, which covers the mismatch of the
* 2 units against the tail and the rise of the tail current at a high input common mode.
* L = 10u for 1/f noise. Their gate sits on cmfb, the CM loop's second pole, so it is kept small.
xcmload1 stage1p cmfb vdd vdd sg13_lv_pmos w=8u l=10u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xcmload2 stage1n cmfb vdd vdd sg13_lv_pmos w=8u l=10u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* second stage, 9 units a side
* It must deliver the DAC pulses, about 4.5 uA a side through C1 (3.6 uA at slow, where it has 6.4 uA).
* At 12 units the macro drew over 150 uW at the fast corner. L = 0.5u on the driver for a high second pole.
* W = 60u keeps the driver's gate-source voltage low, which lifts stage1p and leaves the input cascodes
* their headroom at 85 C and 1.08 V. A wider driver squeezes the loads at the fast corner.
xdrive1 outp stage1p vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.08u pd=124.08u
xdrive2 outn stage1n vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.08u pd=124.08u
xsink1 outp nbias vss vss sg13_lv_nmos w=18u l=2u ng=9 as=6.12p ad=6.12p ps=42.12u pd=42.12u
xsink2 outn nbias vss vss sg13_lv_nmos w=18u l=2u ng=9 as=6.12p ad=6.12p ps=42.12u pd=42.12u

* Miller compensation, 5.4 pF, 10 kOhm nulling resistor
xrz1 stage1p zeron1 vss rppd w=0.5u l=19.42u
xrz2 stage1n zeron2 vss rppd w=0.5u l=19.42u
xcc1 zeron1 outp cap_cmim w=60u l=60u
xcc2 zeron2 outn cap_cmim w=60u l=60u

* output common-mode sense, 1 MOhm a side to keep the differential load light
* The bypass caps cancel the pole of the sense resistors with the CMFB gate.
xrs1 outp cms vss rppd w=0.5u l=1968.8u
xrs2 outn cms vss rppd w=0.5u l=1968.8u
xcs1 cms outp cap_cmim w=10u l=10u
xcs2 cms outn cap_cmim w=10u l=10u

* CMFB amplifier, 4 units, W/L = 1 for a low gm
* The diode ratio sets about 1 uA in the CMFB loads when cms equals vcm, what the pair needs beside the
* fixed loads, so the output common mode sits within about 10 mV of vcm.
xcm1 cmfb cms cmtail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm2 cmref vcm cmtail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmtail cmtail nbias vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xcmd1 cmfb cmfb vdd vdd sg13_lv_pmos w=12u l=10u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcmd2 cmref cmref vdd vdd sg13_lv_pmos w=12u l=10u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u

* power-down clamps
* The bias block clamps nbias and pbias as well, the local clamp keeps the sinks off on their own.
xoff1 stage1p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff2 stage1n pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff3 pload pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff4 cmfb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff5 nbias pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
cw1 stage1p vss 5f
cw2 stage1n vss 5f
cw3 outp vss 10f
cw4 outn vss 10f
cw5 cms vss 3f
cw6 cmfb vss 3f
cw7 cascode vss 3f
cw8 pload vss 5f
cw9 gatetail vss 3f
.ends ota1
