* power: active power with the loop running, then supply and reference current in power-down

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
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

xdut vdd 0 inp inn vcm vrefp vrefn clk pd trim0 trim1 trim2 trim3 dout ready winout lecmono
cdout dout 0 50f
cready ready 0 20f
cwinout winout 0 1p

.control
save i(vsupply) i(vrefhigh) i(vreflow) i(vcommon) i(vinplus) i(vinminus) v(vdd) v(ready) v(xdut.window)
* longest step 20 ns: against 5 ns the active power moved by 0.3 % and the power-down current by
* under 0.01 %, and the run takes a third less time
tran 5n 120u 0 20n
meas tran supply find v(vdd) at=20u
let half = supply/2
meas tran readyat when v(ready)=half rise=1
meas tran idd_active avg i(vsupply) from=20u to=31u
let active_uw = -idd_active*supply*1e6
print active_uw
meas tran window_left find v(xdut.window) at=60u
let window_left_v = abs(window_left)
print window_left_v
meas tran idd_down avg i(vsupply) from=90u to=120u
meas tran irefp_down avg i(vrefhigh) from=90u to=120u
meas tran irefn_down avg i(vreflow) from=90u to=120u
meas tran icm_down avg i(vcommon) from=90u to=120u
let supply_na = -idd_down*1e9
let reference_na = (abs(irefp_down) + abs(irefn_down))*1e9
let vcm_na = abs(icm_down)*1e9
print supply_na reference_na vcm_na
* everything the macro draws in power-down, references and common mode included
let pd_na = supply_na + reference_na + vcm_na
print pd_na
* The closed window holds the DAC resistors at vcm, so a full-scale input still drives each input.
meas tran iinp_down avg i(vinplus) from=90u to=120u
meas tran iinn_down avg i(vinminus) from=90u to=120u
let input_down_ua = max(abs(iinp_down), abs(iinn_down))*1e6
print input_down_ua
.endc
