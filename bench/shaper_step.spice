Shaper step response and release step

.include $ROOT/build/cells/shaper_amp.spice
.include $ROOT/build/cells/shaper_network.spice

* LANE: amplifier, network and discriminator load
* The csa source is a stand-in for the CSA: 0.45 V plus 2.3 mV/fC with a 3 ns rise, through 100 ohm.
* The 10 uA sink on ib is a stand-in for the bias cell.
.subckt lane vdd vbl out rst q=5 tevent=100n
vsense vdd vdd_amp 0
rvbl vbl inp 100
ibias ib 0 10u
vcsa step 0 pwl(0 0.45 {tevent} 0.45 {tevent+3n} {0.45+2.3m*q})
rcsa step csa 100
xamp vdd_amp 0 inp sum out ib rst shaper_amp
xnet vdd 0 csa sum out rst shaper_network
cdisc1 out 0 30f
cdisc2 out 0 30f
.ends

vdd vdd 0 {vdd}
vbl vbl 0 0.8
vrst pulse 0 pulse(0 {vdd} 140n 100p 100p 30n 1)
rrst pulse rst 50
rlow idle 0 50

xsmall vdd vbl out_small idle lane q=5
xlarge vdd vbl out_large idle lane q=100
xreset vdd vbl out_reset rst lane q=100

.control
set num_threads=1
save out_small out_large out_reset v.xsmall.vsense#branch xreset.csa xreset.xnet.inner
tran 50p 700n 0 0.5n

* STEP RESPONSE
meas tran base_small avg v(out_small) from=60n to=95n
meas tran low_small min v(out_small) from=100n to=400n
meas tran tmin_small min_at v(out_small) from=100n to=400n
let shaper_peak_mv = (base_small - low_small)*1e3
let shaper_peak_time_ns = (tmin_small - 100n)*1e9
let shaper_gain = shaper_peak_mv/(2.3*5)
let baseline_shift_mv = (base_small - 0.8)*1e3
meas tran base_large avg v(out_large) from=60n to=95n
meas tran low_large min v(out_large) from=100n to=400n
let peak_100fc_mv = (base_large - low_large)*1e3
let out_min_100fc_v = low_large
meas tran idd avg i(v.xsmall.vsense) from=60n to=95n
let amp_current_ua = idd*1e6
print shaper_peak_mv shaper_peak_time_ns shaper_gain baseline_shift_mv peak_100fc_mv out_min_100fc_v amp_current_ua

* RELEASE STEP
meas tran base_reset avg v(out_reset) from=60n to=95n
meas tran after_release find v(out_reset) at=185n
let release_step_mv = (after_release - base_reset)*1e3
let deviation = abs(v(out_reset) - base_reset)
let trecover = 170n
meas tran trecover when deviation=1m fall=last from=170n
let recover_1mv_ns = (trecover - 170n)*1e9

* C1 RECHARGE
let c1_voltage = v(xreset.csa) - v(xreset.xnet.inner)
meas tran c1_start find c1_voltage at=140n
meas tran c1_end find c1_voltage at=169.5n
let c1_error = abs(c1_voltage - c1_end)
let c1_band = 0.01*abs(c1_end - c1_start)
let t_recharged = 140n
meas tran t_recharged when c1_error=c1_band fall=last from=140n to=169.5n
let recharge_99_ns = (t_recharged - 140n)*1e9
print release_step_mv recover_1mv_ns recharge_99_ns
.endc
.end
