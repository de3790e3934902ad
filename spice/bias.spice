* Constant-gm bias with start-up, power-down clamps and bias_ok
.subckt bias vdd vss pd pdb nbias pbias ncomp bias_ok
* nbias and pbias are the gates of 1 uA units: sg13_lv_nmos w=2u l=2u and sg13_lv_pmos w=4u l=2u.
* Copy them finger for finger (w = ng x unit, ng = number of units): one wide finger carries
* several times the current a finger per unit does, from the kit's narrow-width effect.

* core, weak-inversion beta multiplier, K = 8
xm1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 pbias nbias src vss sg13_lv_nmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=39u pd=39u
xm3 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* about 107 kOhm: 1 uA in a unit at 0.6 V drain
xr1 src vss vss rppd w=0.5u l=205u
cwn nbias vss 50f
cwp pbias vdd 50f

* decoupling where the lines leave the block, 1 pF each
xdn nbias vss cap_cmim w=25.8u l=25.8u
xdp vdd pbias cap_cmim w=25.8u l=25.8u

* the monostable comparator's own gate line
* Its tail wakes with every pulse and kicks its gate, so it hangs on a diode of its own with 3 pF,
* and the kick never reaches nbias. A copy of the core diode at the core's current gives the same
* gate voltage. A lower current lengthens the comparator's delay, which the trim range can't absorb
* at the slow corner.
xn1 ncomp pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 ncomp ncomp vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdc ncomp vss cap_cmim w=44.7u l=44.7u

* start-up, st stays high until nbias rises
xs1 sp pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 40 um long so the pull-up costs only tens of nA once running
xs2 st vss sp vdd sg13_lv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3 st nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 pbias st nbias vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5 st pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
xc1 nbias pd vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2 pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3 ncomp pd vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias_ok
* A unit copy against a replica of xm2 with 1.25 R: okx rises once the current passes 80 % of final.
xo1 okx pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo2 okx nbias oks vss sg13_lv_nmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=39u pd=39u
xr2 oks vss vss rppd w=0.5u l=256u
xo3 okx pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The start-up pulls pbias down ahead of nbias, so the unit copy outruns the replica until st falls.
* Hold okx low while st is high. st falls as nbias comes within about 10 mV of its final value.
xo8 okx st vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo4 okb okx vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo5 okb okx vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo6 bias_ok okb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo7 bias_ok okb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
