* trim_step: capacitance of the trim array at each code, from one AC run

vsupply vdd 0 {vdd}
vlow low 0 0

* one array a code, its top driven through 1 kOhm at the middle of the ramp, its bits through 1 kOhm
vtop0 top0_source 0 dc 0.4 ac 1
rtop0 top0_source top0 1k
rb0_0 low b0_0 1k
cb0_0 b0_0 0 20f
rb0_1 low b0_1 1k
cb0_1 b0_1 0 20f
rb0_2 low b0_2 1k
cb0_2 b0_2 0 20f
rb0_3 low b0_3 1k
cb0_3 b0_3 0 20f
xtrim0 top0 b0_0 b0_1 b0_2 b0_3 0 trim_array
vtop1 top1_source 0 dc 0.4 ac 1
rtop1 top1_source top1 1k
rb1_0 vdd b1_0 1k
cb1_0 b1_0 0 20f
rb1_1 low b1_1 1k
cb1_1 b1_1 0 20f
rb1_2 low b1_2 1k
cb1_2 b1_2 0 20f
rb1_3 low b1_3 1k
cb1_3 b1_3 0 20f
xtrim1 top1 b1_0 b1_1 b1_2 b1_3 0 trim_array
vtop2 top2_source 0 dc 0.4 ac 1
rtop2 top2_source top2 1k
rb2_0 low b2_0 1k
cb2_0 b2_0 0 20f
rb2_1 vdd b2_1 1k
cb2_1 b2_1 0 20f
rb2_2 low b2_2 1k
cb2_2 b2_2 0 20f
rb2_3 low b2_3 1k
cb2_3 b2_3 0 20f
xtrim2 top2 b2_0 b2_1 b2_2 b2_3 0 trim_array
vtop3 top3_source 0 dc 0.4 ac 1
rtop3 top3_source top3 1k
rb3_0 vdd b3_0 1k
cb3_0 b3_0 0 20f
rb3_1 vdd b3_1 1k
cb3_1 b3_1 0 20f
rb3_2 low b3_2 1k
cb3_2 b3_2 0 20f
rb3_3 low b3_3 1k
cb3_3 b3_3 0 20f
xtrim3 top3 b3_0 b3_1 b3_2 b3_3 0 trim_array
vtop4 top4_source 0 dc 0.4 ac 1
rtop4 top4_source top4 1k
rb4_0 low b4_0 1k
cb4_0 b4_0 0 20f
rb4_1 low b4_1 1k
cb4_1 b4_1 0 20f
rb4_2 vdd b4_2 1k
cb4_2 b4_2 0 20f
rb4_3 low b4_3 1k
cb4_3 b4_3 0 20f
xtrim4 top4 b4_0 b4_1 b4_2 b4_3 0 trim_array
vtop5 top5_source 0 dc 0.4 ac 1
rtop5 top5_source top5 1k
rb5_0 vdd b5_0 1k
cb5_0 b5_0 0 20f
rb5_1 low b5_1 1k
cb5_1 b5_1 0 20f
rb5_2 vdd b5_2 1k
cb5_2 b5_2 0 20f
rb5_3 low b5_3 1k
cb5_3 b5_3 0 20f
xtrim5 top5 b5_0 b5_1 b5_2 b5_3 0 trim_array
vtop6 top6_source 0 dc 0.4 ac 1
rtop6 top6_source top6 1k
rb6_0 low b6_0 1k
cb6_0 b6_0 0 20f
rb6_1 vdd b6_1 1k
cb6_1 b6_1 0 20f
rb6_2 vdd b6_2 1k
cb6_2 b6_2 0 20f
rb6_3 low b6_3 1k
cb6_3 b6_3 0 20f
xtrim6 top6 b6_0 b6_1 b6_2 b6_3 0 trim_array
vtop7 top7_source 0 dc 0.4 ac 1
rtop7 top7_source top7 1k
rb7_0 vdd b7_0 1k
cb7_0 b7_0 0 20f
rb7_1 vdd b7_1 1k
cb7_1 b7_1 0 20f
rb7_2 vdd b7_2 1k
cb7_2 b7_2 0 20f
rb7_3 low b7_3 1k
cb7_3 b7_3 0 20f
xtrim7 top7 b7_0 b7_1 b7_2 b7_3 0 trim_array
vtop8 top8_source 0 dc 0.4 ac 1
rtop8 top8_source top8 1k
rb8_0 low b8_0 1k
cb8_0 b8_0 0 20f
rb8_1 low b8_1 1k
cb8_1 b8_1 0 20f
rb8_2 low b8_2 1k
cb8_2 b8_2 0 20f
rb8_3 vdd b8_3 1k
cb8_3 b8_3 0 20f
xtrim8 top8 b8_0 b8_1 b8_2 b8_3 0 trim_array
vtop9 top9_source 0 dc 0.4 ac 1
rtop9 top9_source top9 1k
rb9_0 vdd b9_0 1k
cb9_0 b9_0 0 20f
rb9_1 low b9_1 1k
cb9_1 b9_1 0 20f
rb9_2 low b9_2 1k
cb9_2 b9_2 0 20f
rb9_3 vdd b9_3 1k
cb9_3 b9_3 0 20f
xtrim9 top9 b9_0 b9_1 b9_2 b9_3 0 trim_array
vtop10 top10_source 0 dc 0.4 ac 1
rtop10 top10_source top10 1k
rb10_0 low b10_0 1k
cb10_0 b10_0 0 20f
rb10_1 vdd b10_1 1k
cb10_1 b10_1 0 20f
rb10_2 low b10_2 1k
cb10_2 b10_2 0 20f
rb10_3 vdd b10_3 1k
cb10_3 b10_3 0 20f
xtrim10 top10 b10_0 b10_1 b10_2 b10_3 0 trim_array
vtop11 top11_source 0 dc 0.4 ac 1
rtop11 top11_source top11 1k
rb11_0 vdd b11_0 1k
cb11_0 b11_0 0 20f
rb11_1 vdd b11_1 1k
cb11_1 b11_1 0 20f
rb11_2 low b11_2 1k
cb11_2 b11_2 0 20f
rb11_3 vdd b11_3 1k
cb11_3 b11_3 0 20f
xtrim11 top11 b11_0 b11_1 b11_2 b11_3 0 trim_array
vtop12 top12_source 0 dc 0.4 ac 1
rtop12 top12_source top12 1k
rb12_0 low b12_0 1k
cb12_0 b12_0 0 20f
rb12_1 low b12_1 1k
cb12_1 b12_1 0 20f
rb12_2 vdd b12_2 1k
cb12_2 b12_2 0 20f
rb12_3 vdd b12_3 1k
cb12_3 b12_3 0 20f
xtrim12 top12 b12_0 b12_1 b12_2 b12_3 0 trim_array
vtop13 top13_source 0 dc 0.4 ac 1
rtop13 top13_source top13 1k
rb13_0 vdd b13_0 1k
cb13_0 b13_0 0 20f
rb13_1 low b13_1 1k
cb13_1 b13_1 0 20f
rb13_2 vdd b13_2 1k
cb13_2 b13_2 0 20f
rb13_3 vdd b13_3 1k
cb13_3 b13_3 0 20f
xtrim13 top13 b13_0 b13_1 b13_2 b13_3 0 trim_array
vtop14 top14_source 0 dc 0.4 ac 1
rtop14 top14_source top14 1k
rb14_0 low b14_0 1k
cb14_0 b14_0 0 20f
rb14_1 vdd b14_1 1k
cb14_1 b14_1 0 20f
rb14_2 vdd b14_2 1k
cb14_2 b14_2 0 20f
rb14_3 vdd b14_3 1k
cb14_3 b14_3 0 20f
xtrim14 top14 b14_0 b14_1 b14_2 b14_3 0 trim_array
vtop15 top15_source 0 dc 0.4 ac 1
rtop15 top15_source top15 1k
rb15_0 vdd b15_0 1k
cb15_0 b15_0 0 20f
rb15_1 vdd b15_1 1k
cb15_1 b15_1 0 20f
rb15_2 vdd b15_2 1k
cb15_2 b15_2 0 20f
rb15_3 vdd b15_3 1k
cb15_3 b15_3 0 20f
xtrim15 top15 b15_0 b15_1 b15_2 b15_3 0 trim_array

.control
ac lin 1 1meg 1meg
* admittance at the array's own top, so the source resistance drops out
let c0 = imag(-i(vtop0) / v(top0)) / (2 * pi * 1meg)
let c1 = imag(-i(vtop1) / v(top1)) / (2 * pi * 1meg)
let c2 = imag(-i(vtop2) / v(top2)) / (2 * pi * 1meg)
let c3 = imag(-i(vtop3) / v(top3)) / (2 * pi * 1meg)
let c4 = imag(-i(vtop4) / v(top4)) / (2 * pi * 1meg)
let c5 = imag(-i(vtop5) / v(top5)) / (2 * pi * 1meg)
let c6 = imag(-i(vtop6) / v(top6)) / (2 * pi * 1meg)
let c7 = imag(-i(vtop7) / v(top7)) / (2 * pi * 1meg)
let c8 = imag(-i(vtop8) / v(top8)) / (2 * pi * 1meg)
let c9 = imag(-i(vtop9) / v(top9)) / (2 * pi * 1meg)
let c10 = imag(-i(vtop10) / v(top10)) / (2 * pi * 1meg)
let c11 = imag(-i(vtop11) / v(top11)) / (2 * pi * 1meg)
let c12 = imag(-i(vtop12) / v(top12)) / (2 * pi * 1meg)
let c13 = imag(-i(vtop13) / v(top13)) / (2 * pi * 1meg)
let c14 = imag(-i(vtop14) / v(top14)) / (2 * pi * 1meg)
let c15 = imag(-i(vtop15) / v(top15)) / (2 * pi * 1meg)
let unit = (c15 - c0) / 15
let error = 0
let error = max(error, abs(c1 - c0 - unit) / unit)
let error = max(error, abs(c2 - c1 - unit) / unit)
let error = max(error, abs(c3 - c2 - unit) / unit)
let error = max(error, abs(c4 - c3 - unit) / unit)
let error = max(error, abs(c5 - c4 - unit) / unit)
let error = max(error, abs(c6 - c5 - unit) / unit)
let error = max(error, abs(c7 - c6 - unit) / unit)
let error = max(error, abs(c8 - c7 - unit) / unit)
let error = max(error, abs(c9 - c8 - unit) / unit)
let error = max(error, abs(c10 - c9 - unit) / unit)
let error = max(error, abs(c11 - c10 - unit) / unit)
let error = max(error, abs(c12 - c11 - unit) / unit)
let error = max(error, abs(c13 - c12 - unit) / unit)
let error = max(error, abs(c14 - c13 - unit) / unit)
let error = max(error, abs(c15 - c14 - unit) / unit)
let unit_ff = unit * 1e15
let step_error_pct = error * 100
echo "unit_ff = $&unit_ff"
print c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
echo "step_error_pct = $&step_error_pct"
.endc
.end
