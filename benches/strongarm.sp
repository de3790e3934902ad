* strongarm: offset from a slow differential ramp, then delay from an overdrive step

.param period=1.953125u ramp_mv=20 ramp_clocks=80 step_mv=10
vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} {period} 2n 2n {period/2 - 2n} {period})
rclock clk_source clk 1k
cclock clk 0 30f

* The difference ramps from -ramp_mv to +ramp_mv over ramp_clocks, changing only while the clock is
* low, then steps to -step_mv and +step_mv for four clocks each.
vdiff diff 0 pwl(0 {-ramp_mv*1m} {period*1.5} {-ramp_mv*1m} {period*(ramp_clocks + 1.5)} {ramp_mv*1m}
+ {period*(ramp_clocks + 2.5)} {ramp_mv*1m} {period*(ramp_clocks + 2.5) + 1n} {-step_mv*1m}
+ {period*(ramp_clocks + 6.5)} {-step_mv*1m} {period*(ramp_clocks + 6.5) + 1n} {step_mv*1m})
binplus inp 0 v = {vcm} + v(diff)/2
binminus inn 0 v = {vcm} - v(diff)/2

xdut vdd 0 clk inp inn q qb comparator
* the DAC's logic inputs
cq q 0 10f
cqb qb 0 10f
.options method=gear reltol=1e-4
