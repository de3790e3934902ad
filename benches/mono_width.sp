* mono_width: untrimmed window width at the middle trim code

vsupply vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vpbias pbias 0 {vdd / 2}

* one bias unit at 1 uA sets nbias, as the bias block does
ibias vdd nbias 1u
xunit nbias nbias 0 0 sg13_lv_nmos w=2u l=2u

* code 8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* 512 kHz, 50 % duty
vclk clk 0 pulse(0 {vdd} 0 2n 2n 974.5625n 1953.125n)
xmono vdd 0 clk pd pdb trim0 trim1 trim2 trim3 nbias pbias window monostable
cwindow window 0 20f

.save v(window)
.tran 2n 19.6u

* The threshold filter settles in about five periods, so the seventh pulse is measured.
.meas tran width trig v(window) val={vdd / 2} rise=7 targ v(window) val={vdd / 2} fall=7

.meas tran width_ns param='width * 1e9'
.meas tran untrimmed_error_pct param='(width / 488.28125n - 1) * 100'

.end
