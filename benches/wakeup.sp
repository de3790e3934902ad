* wakeup: pd deassert to the first full DAC pulse of a running loop, at the worst clock phase

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/lecmono.spice
.include $ROOT/build/sequencer.spice

.param period=1.953125u tpd=1u vin=0.32 tstop=30u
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
vinplus inp_source 0 {vcm + vin/2}
rinplus inp_source inp 100
vinminus inn_source 0 {vcm - vin/2}
rinminus inn_source inn 100
vclock clk_source 0 pulse(0 {vdd} {period} 2n 2n {period/2 - 2n} {period})
rclock clk_source clk 1k
cclock clk 0 20f
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 5n} 0)
rpd pd_source pd 1k
cpd pd 0 20f
* mid trim code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

xdut vdd 0 inp inn vcm vrefp vrefn clk pd trim0 trim1 trim2 trim3 dout ready winout lecmono
cdout dout 0 50f
cready ready 0 20f
cwinout winout 0 1p

.control
save v(pd) v(dout) v(vdd) v(xdut.bias_ok) v(xdut.rst) v(xdut.window) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(vcm)

* first pass finds how long bias_ok takes after pd falls
tran 5n 12u 0 5n
meas tran supply find v(vdd) at=11u
let half = supply/2
meas tran release0 when v(pd)=half fall=1
meas tran ok0 when v(xdut.bias_ok)=half rise=1
let okdelay = ok0 - release0
let moved = (floor((1u + okdelay)/1.953125u) + 2)*1.953125u - okdelay + 30n
alterparam tpd = $&moved
reset

* second pass: bias_ok lands 30 ns after a rising edge of clk, just after the gated clock's edge has
* reached the synchroniser at every corner, so it waits a whole period
tran 5n 45u 0 5n
meas tran supply2 find v(vdd) at=11u
let half = supply2/2
meas tran release when v(pd)=half fall=1
meas tran okat when v(xdut.bias_ok)=half rise=1
meas tran rstfall when v(xdut.rst)=half fall=1
meas tran pulseon when v(xdut.window)=half rise=1 td=$&rstfall
meas tran pulseoff when v(xdut.window)=half fall=1 td=$&pulseon
* the first pulse after release against one eight clocks later, when the loop has settled
let later = pulseon + 8*1.953125u - 100n
meas tran lateon when v(xdut.window)=half rise=1 td=$&later
meas tran lateoff when v(xdut.window)=half fall=1 td=$&lateon
let pulse_error = abs((pulseoff - pulseon)/(lateoff - lateon) - 1)

* common modes and regulation over the twelve clocks after that pulse
* The common modes are averaged, because the DAC switches kick them for a few ns at every edge.
let from = pulseoff
let to = pulseoff + 12*1.953125u
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
let cmin1 = (v(xdut.xint1.sump) + v(xdut.xint1.sumn))/2 - v(vcm)
let cmin2 = (v(xdut.xint2.sump) + v(xdut.xint2.sumn))/2 - v(vcm)
let state1 = v(xdut.x1n) - v(xdut.x1p)
let state2 = v(xdut.x2p) - v(xdut.x2n)
let acm1 = abs(cm1)
let acm2 = abs(cm2)
let acmin1 = abs(cmin1)
let acmin2 = abs(cmin2)
let astate1 = abs(state1)
let astate2 = abs(state2)
meas tran cm1_mean avg acm1 from=$&from to=$&to
meas tran cm2_mean avg acm2 from=$&from to=$&to
meas tran cmin1_mean avg acmin1 from=$&from to=$&to
meas tran cmin2_mean avg acmin2 from=$&from to=$&to
meas tran x1_peak max astate1 from=$&from to=$&to
meas tran x2_peak max astate2 from=$&from to=$&to
meas tran dout_rises when v(dout)=half rise=1 td=$&from
meas tran dout_falls when v(dout)=half fall=1 td=$&from

let phase_ns = (okat - floor(okat/1.953125u)*1.953125u)*1e9
print phase_ns
let release_us = (rstfall - release)*1e6
print release_us
print pulse_error
print cm1_mean cm2_mean cmin1_mean cmin2_mean x1_peak x2_peak

* a running loop: a settled DAC pulse width, common modes within 60 mV of vcm, bounded states
let running = pulse_error lt 0.02 and cm1_mean lt 0.06 and cm2_mean lt 0.06 and cmin1_mean lt 0.06 and cmin2_mean lt 0.06 and x1_peak lt 0.8 and x2_peak lt 0.8 and dout_rises lt to and dout_falls lt to
if running
  let time_us = (pulseon - release)*1e6
  print time_us
else
  echo wakeup_running = 0
end
.endc
