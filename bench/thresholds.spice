Begrise thresholds against 1.5 and 3.5 fC, from a slow current ramp into the shaper's summing node
.include $ROOT/bench/fixture.spice
.param qa=0 ta=20n qb=0 tb=1u

* LEAVES AS IN THE CHANNEL
* The summing node is reached here, which the channel's ports do not allow.
xbias vdd 0 ib_csa ib_shaper ib_lower ib_upper bias
xladder vref 0 vbl vtl vth ladder
xamp vdd 0 in csa ib_csa csa_amp
xfeedback vdd 0 in csa rst_amp csa_feedback
xnetwork vdd 0 csa sum shaper rst_shaper shaper_network
xopamp vdd 0 vbl sum shaper ib_shaper rst_shaper shaper_amp
xlower vdd 0 shaper vtl ib_lower mask cmp_lower cmp_lower hit_lower discriminator
xupper vdd 0 shaper vth ib_upper mask cmp_lower cmp_upper hit_upper discriminator
* bias routes, the fixture's estimates
.include $ROOT/bench/bias_routes.spice
xroutes ib_csa ib_shaper ib_lower ib_upper 0 bias_routes
.include $ROOT/netlist/channel.spice
xwires in csa sum shaper ib_shaper vbl vtl vth cmp_lower 0 channel_wires
chit_lower hit_lower 0 10f
chit_upper hit_upper 0 10f
ccmp_upper cmp_upper 0 5f

* Quiescent state: reset switches open, mask low
vrst_amp rst_amp 0 0
vrst_shaper rst_shaper 0 0
vmask mask 0 0

* Current ramp into the summing node, and half the supply as logic threshold.
* A DC sweep stalls at the comparators' switching point under mismatch, so the
* ramp is a transient, 75 nA/us (15 mV/us at the shaper output) against the
* shaper's 39 ns time constant and the comparators' few ns of delay.
isum 0 sum pwl(0 0 1u 0 3u 150n)
rhalf_top vdd half 1meg
rhalf_bottom half 0 1meg

.control
set num_threads=1
tran 5n 3u 0 5n

* IDLE COMPARATORS
* A comparator that is high before the ramp is a dead channel, whose trip the
* measures below cannot find, so it is counted first.
meas tran half_level avg v(half) from=0.5u to=1u
meas tran lower_idle avg v(cmp_lower) from=0.5u to=1u
meas tran upper_idle avg v(cmp_upper) from=0.5u to=1u
let idle_high = (lower_idle gt half_level) + (upper_idle gt half_level)
echo "idle_high = $&idle_high"

meas tran baseline avg v(shaper) from=0.5u to=1u
meas tran lower_trip find v(shaper) when v(cmp_lower)=v(half) rise=1
meas tran upper_trip find v(shaper) when v(cmp_upper)=v(half) rise=1
let lower_mv = (baseline - lower_trip)*1e3
let upper_mv = (baseline - upper_trip)*1e3

alterparam qa=5f
reset

tran 50p 150n 0 100p
meas tran quiet avg v(shaper) from=10n to=19n
meas tran lowest min v(shaper) from=20n to=150n
let gain_mv_per_fc = (quiet - lowest)*1e3/5
let lower_error_fc = tran1.lower_mv/gain_mv_per_fc - 1.5
let upper_error_fc = tran1.upper_mv/gain_mv_per_fc - 3.5
print gain_mv_per_fc tran1.lower_mv tran1.upper_mv lower_error_fc upper_error_fc
.endc
.end
