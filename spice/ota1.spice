* First integrator OTA: two-stage Miller, NMOS input, fixed first-stage loads, CMFB on the tail
.subckt ota1 vdd vss inp inn outp outn vcm nbias pbias pd pdb

* input pair, 1536 um2 a device for its 1/f noise and offset
* L = 16u keeps the threshold low, so the tail still has about 0.3 V at vcm = 0.6 V (ss, 1.08 V, -20 C).
xin1 drainp inp tail vss sg13_lv_nmos w=96u l=16u ng=8 as=32.64p ad=32.64p ps=197.4u pd=197.4u
xin2 drainn inn tail vss sg13_lv_nmos w=96u l=16u ng=8 as=32.64p ad=32.64p ps=197.4u pd=197.4u

* tail, 7 fixed units and 2 from the CMFB, one unit of them for the cascode bias
* The pair runs at 4 uA a side. Far above its own fT (about 2 MHz) the quasi-static model of this long
* pair feeds its gate charge forward, and the ota1 bench's loop gain rises again above 13 MHz.
xtail tail nbias vss vss sg13_lv_nmos w=14u l=2u ng=7 as=4.76p ad=4.76p ps=32.76u pd=32.76u
xtailcm tail cmctl vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* input cascodes
* NMOS output conductance hardly falls with length here (halo implants), so without them the first
* stage gives only about 30 dB.
xcas1 stage1p cascode drainp vss sg13_lv_nmos w=24u l=2u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
xcas2 stage1n cascode drainn vss sg13_lv_nmos w=24u l=2u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u

* cascode bias, a unit through a replica diode and 150 kOhm into the tail
* The input pair keeps about 0.15 V across it, tied to the tail, so it follows vcm and the corners.
* The unit times the bias block's resistor is PTAT, so the drop moves only with temperature.
xcbias cascode pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdiode cascode cascode cshift vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcshift cshift tail vss rppd w=0.5u l=295.1u

* first-stage loads, twice their diode
* 40u x 40u at W/L = 1 for their 1/f noise: the overdrive stays just inside the 0.37 V across them at ff,
* 1.32 V, 85 C. Their 26 pF of gate sits on a static node, because on the CMFB node it took the
* common-mode margin below zero.
xload1 stage1p pload vdd vdd sg13_lv_pmos w=40u l=40u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xload2 stage1n pload vdd vdd sg13_lv_pmos w=40u l=40u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xpdiode pload pload vdd vdd sg13_lv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* load diode fed by a replica of the input pair, 2 units
* With the inputs too low for the pair the replica starves as well and the loads turn off, so the
* integrator in reset can't hold its outputs at vss.
xrep1 pload inp reptail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrep2 pload inn reptail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreptail reptail nbias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* second stage, 12 units a side
* It must deliver the DAC pulses, about 4.5 uA a side through C1. L = 0.5u on the driver for a high second pole.
xdrive1 outp stage1p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xdrive2 outn stage1n vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xsink1 outp nbias vss vss sg13_lv_nmos w=24u l=2u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
xsink2 outn nbias vss vss sg13_lv_nmos w=24u l=2u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u

* Miller compensation, 5.4 pF, 10 kOhm nulling resistor
* The large Cc slows the common-mode loop as much as the differential one, for its margin at ff.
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
xcm1 cmfb cms cmtail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm2 cmref vcm cmtail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmtail cmtail nbias vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xcmd1 cmfb cmfb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmd2 cmref cmref vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vcm side mirrored onto the tail, one to one
* A higher output common mode takes current from cmref, and so from the tail.
xcmmirror cmctl cmref vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmdiode cmctl cmctl vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* power-down clamps
* The bias block clamps nbias and pbias as well, the local clamp keeps the sinks off on their own.
xoff1 stage1p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff2 stage1n pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff3 pload pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff4 nbias pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff5 cmctl pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
cw1 stage1p vss 5f
cw2 stage1n vss 5f
cw3 outp vss 10f
cw4 outn vss 10f
cw5 cms vss 3f
cw6 cmfb vss 3f
cw7 cascode vss 3f
cw8 pload vss 5f
cw9 cmctl vss 3f
.ends ota1
