* Binary cap_cmim trim array, 15 units, bottom-plate switches to vss
.subckt trim_array top b0 b1 b2 b3 vss

* unit 6.3 um square, about 60 fF, 2.7 % of the nominal timing cap
xc0 top bot0 cap_cmim w=6.3u l=6.3u
xc1a top bot1 cap_cmim w=6.3u l=6.3u
xc1b top bot1 cap_cmim w=6.3u l=6.3u
xc2a top bot2 cap_cmim w=6.3u l=6.3u
xc2b top bot2 cap_cmim w=6.3u l=6.3u
xc2c top bot2 cap_cmim w=6.3u l=6.3u
xc2d top bot2 cap_cmim w=6.3u l=6.3u
xc3a top bot3 cap_cmim w=6.3u l=6.3u
xc3b top bot3 cap_cmim w=6.3u l=6.3u
xc3c top bot3 cap_cmim w=6.3u l=6.3u
xc3d top bot3 cap_cmim w=6.3u l=6.3u
xc3e top bot3 cap_cmim w=6.3u l=6.3u
xc3f top bot3 cap_cmim w=6.3u l=6.3u
xc3g top bot3 cap_cmim w=6.3u l=6.3u
xc3h top bot3 cap_cmim w=6.3u l=6.3u

* bottom-plate switches
* Short channel and 1 um a unit: an open switch leaks into the timing node through its unit at 85 C.
xs0 bot0 b0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 bot1 b1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 bot2 b2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3 bot3 b3 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* common-centroid dummies: the free slot of the 4 x 4 core and its ring of 20
xd0 vss vss cap_cmim w=6.3u l=6.3u
xd1 vss vss cap_cmim w=6.3u l=6.3u
xd2 vss vss cap_cmim w=6.3u l=6.3u
xd3 vss vss cap_cmim w=6.3u l=6.3u
xd4 vss vss cap_cmim w=6.3u l=6.3u
xd5 vss vss cap_cmim w=6.3u l=6.3u
xd6 vss vss cap_cmim w=6.3u l=6.3u
xd7 vss vss cap_cmim w=6.3u l=6.3u
xd8 vss vss cap_cmim w=6.3u l=6.3u
xd9 vss vss cap_cmim w=6.3u l=6.3u
xd10 vss vss cap_cmim w=6.3u l=6.3u
xd11 vss vss cap_cmim w=6.3u l=6.3u
xd12 vss vss cap_cmim w=6.3u l=6.3u
xd13 vss vss cap_cmim w=6.3u l=6.3u
xd14 vss vss cap_cmim w=6.3u l=6.3u
xd15 vss vss cap_cmim w=6.3u l=6.3u
xd16 vss vss cap_cmim w=6.3u l=6.3u
xd17 vss vss cap_cmim w=6.3u l=6.3u
xd18 vss vss cap_cmim w=6.3u l=6.3u
xd19 vss vss cap_cmim w=6.3u l=6.3u
xd20 vss vss cap_cmim w=6.3u l=6.3u
.ends trim_array
