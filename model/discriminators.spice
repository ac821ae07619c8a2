Begrise discriminators, trip levels from a slow ramp

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 0.8
rreference vref_source vref 50

* BIAS AND THRESHOLDS
* The CSA and shaper outputs of the bias cell sink into diodes like their mirrors.
xbias vdd 0 ib_csa ib_shaper ib_lower ib_upper bias
xcsa_load ib_csa ib_csa vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshaper_load ib_shaper ib_shaper vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xladder vref 0 vbl vtl vth ladder
* bias routes, the fixture's estimates
.include $ROOT/bench/bias_routes.spice
xroutes ib_csa ib_shaper ib_lower ib_upper 0 bias_routes

* SHAPER STAND-IN
* The signal leaves vbl by a slow ramp of 20 mV/us.
bsource drive 0 v = v(vbl) - (time >= 300n && time < 2.3u ? 2e4*(time - 300n) : 0)
+ - (time >= 2.3u && time < 2.4u ? 2e4*2u*(2.4u - time)/100n : 0)
rsource drive sig 100

* DISCRIMINATORS
vidle idle 0 0
rmask idle mask 500
xlower vdd 0 sig vtl ib_lower mask cmp_lower cmp_lower hit_lower discriminator
xupper vdd 0 sig vth ib_upper mask cmp_lower cmp_upper hit_upper discriminator

* WIRE LOADS
* The channel's estimates, with the nodes that this bench lacks tied to ground
.include $ROOT/netlist/channel.spice
xwires 0 0 0 sig ib_shaper vbl vtl vth cmp_lower 0 channel_wires
chit_lower hit_lower 0 10f
chit_upper hit_upper 0 10f
ccmp_upper cmp_upper 0 5f

.control
set num_threads=1
save v(vdd) v(sig) v(cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper)
tran 20p 2.5u 0 100p
let half = 0.5*v(vdd)[0]

* TRIP LEVELS
meas tran lower_time when v(cmp_lower)=half rise=1 from=0.3u to=2.3u
meas tran upper_time when v(cmp_upper)=half rise=1 from=0.3u to=2.3u
meas tran lower_trip_v find v(sig) at=lower_time
meas tran upper_trip_v find v(sig) at=upper_time
print lower_trip_v upper_trip_v

.endc
.end
