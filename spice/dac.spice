* Three-level RZ feedback switches for both DACs, resistors held at vcm between pulses
.subckt dac vdd vss q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n

* window buffer: wb high between pulses, wt a buffered copy of window
xwb1 wb window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwb2 wb window vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwt1 wt wb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwt2 wt wb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* a = window and q (feedback +1), b = window and qb (feedback -1)
xa1 an wb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2 a qb an vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3 a wb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa4 a qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xab1 ab a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xab2 ab a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1 bn wb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2 b q bn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb3 b wb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4 b q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb1 bb b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbb2 bb b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first DAC, into Rdac1 = 75 kOhm
* reference switches about 150 Ohm at 1.08 V, ss, so they add 0.2 % to the level
xp1n dac1p a vrefn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.1p ad=4.1p ps=25u pd=25u
xp1p dac1p bb vrefp vdd sg13_lv_pmos w=28u l=0.13u ng=7 as=6.8p ad=6.8p ps=40u pd=40u
xn1p dac1n ab vrefp vdd sg13_lv_pmos w=28u l=0.13u ng=7 as=6.8p ad=6.8p ps=40u pd=40u
xn1n dac1n b vrefn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.1p ad=4.1p ps=25u pd=25u
* vcm gates see only 0.48 V of drive at 1.08 V, so long devices with their low threshold
xp1cn dac1p wb vcm vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2p ad=2p ps=12u pd=12u
xp1cp dac1p wt vcm vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2p ad=2p ps=12u pd=12u
xn1cn dac1n wb vcm vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2p ad=2p ps=12u pd=12u
xn1cp dac1n wt vcm vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2p ad=2p ps=12u pd=12u

* second DAC, into Rdac2 = 288 kOhm, a quarter of the first's switches
xp2p dac2p ab vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2p ad=2p ps=12u pd=12u
xp2n dac2p b vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2n dac2n a vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2p dac2n bb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2p ad=2p ps=12u pd=12u
xp2cn dac2p wb vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2cp dac2p wt vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2cn dac2n wb vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2cp dac2n wt vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends dac
