* mono_width: untrimmed window width at the middle trim code

.include $ROOT/spice/bias.spice

vsupply vdd 0 {vdd}

* power-down released at 0.5 us, with the bias block starting up as in the macro
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pd_source pd 1k
cpd pd 0 20f
vpdb pdb_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rpdb pdb_source pdb 1k
cpdb pdb 0 20f
xbias vdd 0 pd pdb nbias pbias ncomp bias_ok bias
cok bias_ok 0 10f

* code 8, each pin through 1 kOhm
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
ctrim0 trim0 0 20f
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
ctrim1 trim1 0 20f
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
ctrim2 trim2 0 20f
vtrim3 trim3_source 0 {vdd}
rtrim3 trim3_source trim3 1k
ctrim3 trim3 0 20f

* 512 kHz, 50 % duty, 2 ns edges
vclock clk_source 0 pulse(0 {vdd} 0 2n 2n 974.5625n 1953.125n)
rclock clk_source clk 1k
cclock clk 0 20f
xmono vdd 0 clk pd pdb trim0 trim1 trim2 trim3 ncomp pbias window monostable
cwindow window 0 20f

.save v(window)
.tran 2n 19.6u

* The threshold filter settles in about five periods after pd falls, so the eighth pulse is measured.
.meas tran width trig v(window) val={vdd / 2} rise=8 targ v(window) val={vdd / 2} fall=8

.meas tran width_ns param='width * 1e9'
.meas tran untrimmed_error_pct param='(width / 488.28125n - 1) * 100'

.end
