Begrise channel from a 10 us supply ramp, idle, time to a settled baseline with both comparators low

* SUPPLY, REFERENCE AND DETECTOR
* The reference is on before the supply, as a bench source would be.
.param ramp=10u span=160u
.csparam ramp={ramp}
.csparam span={span}
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference vref_source 0 0.8
rreference vref_source vref 50
cdetector in 0 10p
xinject in inject cap_cmim w=10u l=10u
rinject inject 0 50

.include $ROOT/bench/fixture_channel.spice

* SEQUENCER HELD ARMED AND IDLE
* With the clock still the sequencer's registered outputs keep their reset
* levels, so the reset pins and the mask are tied low.
vrst_amp rst_amp 0 0
vrst_shaper rst_shaper 0 0
vmask mask 0 0

.control
set num_threads=1
save v(xdut.shaper) v(xdut.cmp_lower) v(cmp_upper) v(vdd)
tran 10n $&span 0 20n
let settled_from = span - 10u

* FINAL BASELINE
* The last 10 us give the final value. A baseline still drifting there is read
* as unsettled over the whole run.
meas tran final avg v(xdut.shaper) from=$&settled_from to=$&span
meas tran final_high max v(xdut.shaper) from=$&settled_from to=$&span
meas tran final_low min v(xdut.shaper) from=$&settled_from to=$&span

* SETTLING
* The last time that the baseline is more than 1 mV from its final value or
* either comparator is high.
let high_level = v(vdd)[length(time)-1]/2
let outside = abs(v(xdut.shaper) - final) gt 1m
let outside = outside + (v(xdut.cmp_lower) gt high_level) + (v(cmp_upper) gt high_level)
let last_outside = vecmax(time*(outside gt 0))
let power_up_settle_us = (last_outside - ramp)*1e6
if power_up_settle_us lt 0
  let power_up_settle_us = 0
end
if final_high - final_low gt 0.2m
  let power_up_settle_us = 999
end
let baseline_v = final
echo "baseline_v = $&baseline_v"
echo "power_up_settle_us = $&power_up_settle_us"
.endc
.end
