* Trimmed RC monostable: DAC window from the falling clock edge, width T/4
.subckt monostable vdd vss clk pd pdb trim0 trim1 trim2 trim3 nbias pbias window
* pbias is not used here: the comparator runs from nbias alone.

* falling-edge set pulse, about 3 ns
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
xr rtop ramp vss rppd w=0.5u l=401.93u
* Small short-channel discharge switch: its leakage at 85 C, not its resistance, matters here.
xdis ramp winb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* timing capacitor, fixed part and trim array
xct1 ramp vss cap_cmim w=23.7u l=23.7u
xct2 ramp vss cap_cmim w=21u l=21u
xtrim ramp trim0 trim1 trim2 trim3 vss trim_array

* threshold divider, 5/8 of vdd, 2 uA
xdsw dtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrd1 dtop vth vss rppd w=0.5u l=441.55u
xrd2 vth vss vss rppd w=0.5u l=736.1u
* 8 pF rather than 4 pF halves both the kickback of the pair on vth and its kT/C noise.
* Split 3:5 between vdd and vss, so a supply step moves vth by 5/8 of itself at once.
xcf1 vdd vth cap_cmim w=44.7u l=44.7u
xcf2 vth vss cap_cmim w=57.7u l=57.7u

* comparator input stage, 36 uA a side
* Sized for 100 ps at 1.08 V and 85 C. The stage starves between pulses, while the
* timing node is low, so its mean current is well below this.
xm1 c1 ramp tail vss sg13_lv_nmos w=120u l=0.5u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u
xm2 o1 vth tail vss sg13_lv_nmos w=120u l=0.5u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u
* Wide loads keep o1 high enough for the pair at 1.08 V and 85 C.
xm3 c1 c1 vdd vdd sg13_lv_pmos w=72u l=2u ng=18 as=24.48p ad=24.48p ps=156.24u pd=156.24u
xm4 o1 c1 vdd vdd sg13_lv_pmos w=72u l=2u ng=18 as=24.48p ad=24.48p ps=156.24u pd=156.24u
* tail, 72 bias units
xm5 tail nbias vss vss sg13_lv_nmos w=144u l=2u ng=72 as=48.96p ad=48.96p ps=336.96u pd=336.96u

* comparator gain stage, 6 uA
* Three fingers of xm4 against a sixth of the half tail: no systematic offset, so the trip point
* does not move with the corners.
xm6 o2 o1 vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xm7 o2 nbias vss vss sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xco1p comp o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xco1n comp o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down holds o2 high, so comp stays low
xp1 o1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 o2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends monostable
