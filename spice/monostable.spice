* Trimmed RC monostable: DAC window from the falling clock edge, width T/4
.subckt monostable vdd vss clk pd pdb trim0 trim1 trim2 trim3 nbias pbias window
* pbias is not used here. The nbias pin takes the comparator's own gate line (ncomp), not the shared nbias.

* falling-edge set pulse, about 1.5 ns
xd1p clkd1 clk vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1n clkd1 clk vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p clkd2 clkd1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2n clkd2 clkd1 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3p clkdb clkd2 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3n clkdb clkd2 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p sa clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p sb clkdb sa vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3p set pd sb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1n set clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2n set clkdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3n set pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trigger latch
* Reset wins: the comparator, pd or a high clock clears q, so no pulse outlives the low clock phase.
xq1p qa comp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq2p qb pd qa vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq3p qc clk qb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq4p q qn qc vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq1n q comp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq2n q pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq3n q clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq4n q qn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1p na set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2p qn q na vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1n qn set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2n qn q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch drive and window output
xb1p winb q vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb1n winb q vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2p window winb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb2n window winb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* timing resistor and its switches
* Series switch at 140 Ohm, under 0.1 % of R, so it cuts the current between pulses without a width error.
xsw rtop winb vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr rtop ramp vss rppd w=0.5u l=489.6u
* Small short-channel discharge switch: its leakage at 85 C, not its resistance, matters here.
xdis ramp winb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* timing capacitor, fixed part and trim array
xct1 ramp vss cap_cmim w=23.7u l=23.7u
xct2 ramp vss cap_cmim w=14.8u l=14.8u
xtrim ramp trim0 trim1 trim2 trim3 vss trim_array

* threshold divider, 5/8 of vdd, 4 uA
xdsw dtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrd1 dtop vth vss rppd w=0.5u l=220.775u
xrd2 vth vss vss rppd w=0.5u l=368.05u
* 16 pF holds the kick of the pair on vth to about 15 mV and its kT/C to 17 uV. The divider is
* halved with it, so the filter still settles in five periods after pd falls.
* Split 3:5 between vdd and vss, so a supply step moves vth by 5/8 of itself at once.
xcf1 vdd vth cap_cmim w=63.2u l=63.2u
* xcf2 is drawn as two halves, because one plate of 81.6 um square is over the kit's largest MIM.
xcf2a vth vss cap_cmim w=52.68u l=63.2u
xcf2b vth vss cap_cmim w=52.68u l=63.2u

* comparator input stage, 36 uA a side
* The stage starves between pulses, while the timing node is low, so its mean current is well
* below this. The pair sits near weak inversion, where its noise is set by the current alone.
xm1 c1 ramp tail vss sg13_lv_nmos w=120u l=0.5u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u
xm2 o1 vth tail vss sg13_lv_nmos w=120u l=0.5u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u
* Loads at W/L 36 keep o1 high enough for the pair at 1.08 V and 85 C. At 1 um rather than 2 um
* the mirror pole moves well above the comparator's band, so less load noise reaches o1.
xm3 c1 c1 vdd vdd sg13_lv_pmos w=36u l=1u ng=12 as=12.24p ad=12.24p ps=80.16u pd=80.16u
xm4 o1 c1 vdd vdd sg13_lv_pmos w=36u l=1u ng=12 as=12.24p ad=12.24p ps=80.16u pd=80.16u
* tail, 72 units on the comparator's own gate line
xm5 tail nbias vss vss sg13_lv_nmos w=144u l=2u ng=72 as=48.96p ad=48.96p ps=336.96u pd=336.96u
* About 1.5 pF on o1 sets the comparator's band. The decision takes about 20 ns, which halves the
* noise bandwidth. It is a gate capacitor rather than cmim because its corner spread runs against
* that of the bias resistor, so the delay moves less between corners and the trim range holds.
xcb vss o1 vss vss sg13_lv_nmos w=20u l=6.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* comparator gain stage, 3 uA
* One finger of xm4 against a twelfth of the half tail: no systematic offset, so the trip point
* does not move with the corners. xcb sets the speed, so 3 uA is enough here.
xm6 o2 o1 vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm7 o2 nbias vss vss sg13_lv_nmos w=6u l=2u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xco1p comp o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xco1n comp o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down holds o2 high, so comp stays low
xp1 o1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 o2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends monostable
