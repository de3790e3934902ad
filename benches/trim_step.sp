* trim_step: capacitance of the trim array at each code, from one AC run

* one array a code, its top at the middle of the ramp
vsupply vdd 0 {vdd}
vtop0 top0 0 dc 0.4 ac 1
xtrim0 top0 0 0 0 0 0 trim_array
vtop1 top1 0 dc 0.4 ac 1
xtrim1 top1 vdd 0 0 0 0 trim_array
vtop2 top2 0 dc 0.4 ac 1
xtrim2 top2 0 vdd 0 0 0 trim_array
vtop3 top3 0 dc 0.4 ac 1
xtrim3 top3 vdd vdd 0 0 0 trim_array
vtop4 top4 0 dc 0.4 ac 1
xtrim4 top4 0 0 vdd 0 0 trim_array
vtop5 top5 0 dc 0.4 ac 1
xtrim5 top5 vdd 0 vdd 0 0 trim_array
vtop6 top6 0 dc 0.4 ac 1
xtrim6 top6 0 vdd vdd 0 0 trim_array
vtop7 top7 0 dc 0.4 ac 1
xtrim7 top7 vdd vdd vdd 0 0 trim_array
vtop8 top8 0 dc 0.4 ac 1
xtrim8 top8 0 0 0 vdd 0 trim_array
vtop9 top9 0 dc 0.4 ac 1
xtrim9 top9 vdd 0 0 vdd 0 trim_array
vtop10 top10 0 dc 0.4 ac 1
xtrim10 top10 0 vdd 0 vdd 0 trim_array
vtop11 top11 0 dc 0.4 ac 1
xtrim11 top11 vdd vdd 0 vdd 0 trim_array
vtop12 top12 0 dc 0.4 ac 1
xtrim12 top12 0 0 vdd vdd 0 trim_array
vtop13 top13 0 dc 0.4 ac 1
xtrim13 top13 vdd 0 vdd vdd 0 trim_array
vtop14 top14 0 dc 0.4 ac 1
xtrim14 top14 0 vdd vdd vdd 0 trim_array
vtop15 top15 0 dc 0.4 ac 1
xtrim15 top15 vdd vdd vdd vdd 0 trim_array

.control
ac lin 1 1meg 1meg
let c0 = -imag(i(vtop0)) / (2 * pi * 1meg)
let c1 = -imag(i(vtop1)) / (2 * pi * 1meg)
let c2 = -imag(i(vtop2)) / (2 * pi * 1meg)
let c3 = -imag(i(vtop3)) / (2 * pi * 1meg)
let c4 = -imag(i(vtop4)) / (2 * pi * 1meg)
let c5 = -imag(i(vtop5)) / (2 * pi * 1meg)
let c6 = -imag(i(vtop6)) / (2 * pi * 1meg)
let c7 = -imag(i(vtop7)) / (2 * pi * 1meg)
let c8 = -imag(i(vtop8)) / (2 * pi * 1meg)
let c9 = -imag(i(vtop9)) / (2 * pi * 1meg)
let c10 = -imag(i(vtop10)) / (2 * pi * 1meg)
let c11 = -imag(i(vtop11)) / (2 * pi * 1meg)
let c12 = -imag(i(vtop12)) / (2 * pi * 1meg)
let c13 = -imag(i(vtop13)) / (2 * pi * 1meg)
let c14 = -imag(i(vtop14)) / (2 * pi * 1meg)
let c15 = -imag(i(vtop15)) / (2 * pi * 1meg)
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
