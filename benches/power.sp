* power: the macro running, then in power-down, for benches/power.py, which runs the transient and measures

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/lecmono.spice
.include $ROOT/build/sequencer.spice

* pd rises an eighth of a period into the DAC pulse of clock 16, so the window must close by itself
.param period=1.953125u vin=0.8 tpd=0.5u tdown={16.625*period} tstop=120u
vsupply vdd 0 {vdd}
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vrefhigh vrefp_source 0 {vrefp}
rrefhigh vrefp_source vrefp 100
vreflow vrefn_source 0 {vrefn}
rreflow vrefn_source vrefn 100
* the chip's decoupling on the references, which also keeps the DAC edges from stalling the simulator
cdcm vcm 0 10p
cdrefp vrefp 0 10p
cdrefn vrefn 0 10p
* full-scale DC input
vinplus inp_source 0 {vcm + vin/2}
rinplus inp_source inp 100
vinminus inn_source 0 {vcm - vin/2}
rinminus inn_source inn 100
vclock clk_source 0 pulse(0 {vdd} {period} 2n 2n {period/2 - 2n} {period})
rclock clk_source clk 1k
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 5n} 0 {tdown} 0 {tdown + 5n} {vdd})
rpd pd_source pd 1k
* the trim code that the monostable alone picks at 27 C and 1.2 V
.param bit0=0 bit1=0 bit2=0 bit3=1
vtrim0 trim0 0 {bit0*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim3 trim3 0 {bit3*vdd}

xdut vdd 0 inp inn vcm vrefp vrefn clk pd trim0 trim1 trim2 trim3 dout ready winout lecmono
cdout dout 0 50f
cready ready 0 20f
cwinout winout 0 1p
