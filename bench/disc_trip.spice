* discriminator trip points, delays and mask latch
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/ladder.spice
.include $ROOT/build/cells/discriminator.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vreference reference 0 0.8
rreference reference vref 10
xladder vref 0 vbl vtl vth ladder

* BIAS
xbias vdd 0 csa shaper ib_lower ib_upper bias
xcsa csa csa vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshaper shaper shaper vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* bias routes, the fixture's estimates
.include $ROOT/bench/bias_routes.spice
xroutes csa shaper ib_lower ib_upper 0 bias_routes

* DISCRIMINATORS
xlower vdd 0 sig vtl ib_lower mask cmp_lower cmp_lower hit_lower discriminator
vupper vdd vdd_upper 0
xupper vdd_upper 0 sig vth ib_upper mask cmp_lower cmp_upper hit_upper discriminator
cload_lower hit_lower 0 10f
cload_upper hit_upper 0 10f
ccmp_upper cmp_upper 0 10f

* SHAPER STAND-IN
* The shaper output is modelled as a source on vbl: a slow ramp for the trip points,
* then CR-RC pulses (50 ns) of 27 mV and of 3 mV above the upper tap.
* Events: 3.0 us and 3.5 us free, 4.5 us straddling the mask release at 4.52 us, 5.0 us after it.
.param tau=50n
.func crrc(t0, peak) {peak*max(time-t0,0)/tau*exp(1-max(time-t0,0)/tau)}
bsource drive 0 v = v(vbl)
+ - (time > 0.5u && time < 2.9u ? 0.024*(time-0.5u)/2.4u : 0)
+ - (time >= 2.9u && time < 2.95u ? 0.024*(2.95u-time)/50n : 0)
+ - crrc(3u, 0.027) - crrc(3.5u, v(vbl)-v(vth)+0.003)
+ - crrc(4.5u, 0.027) - crrc(5u, 0.027)
rsource drive sig 100
csig sig 0 200f

* MASK
vmask mask 0 pwl(0 0 4.4u 0 4.4001u {vdd} 4.52u {vdd} 4.5201u 0)

.save v(sig) v(vbl) v(vtl) v(vth) v(cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper) v(mask) i(vdd) i(vupper) v(vdd)
.options sparse
.tran 20p 5.4u 0 100p

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]

* TRIP POINTS
meas tran lower_trip_time when v(cmp_lower)=half rise=1 from=0.5u to=2.9u
meas tran upper_trip_time when v(cmp_upper)=half rise=1 from=0.5u to=2.9u
meas tran sig_lower find v(sig) at=lower_trip_time
meas tran sig_upper find v(sig) at=upper_trip_time
meas tran vbl_level find v(vbl) at=0.4u
meas tran vtl_level find v(vtl) at=0.4u
meas tran vth_level find v(vth) at=0.4u
let lower_trip_mv = (vbl_level - sig_lower)*1000
let upper_trip_mv = (vbl_level - sig_upper)*1000
let lower_tap_mv = (vbl_level - vtl_level)*1000
let upper_tap_mv = (vbl_level - vth_level)*1000
let lower_offset_mv = lower_trip_mv - lower_tap_mv
let upper_offset_mv = upper_trip_mv - upper_tap_mv
print lower_trip_mv upper_trip_mv lower_tap_mv upper_tap_mv lower_offset_mv upper_offset_mv

* DELAYS AT 5 FC
meas tran cross_lower when v(sig)=vtl_level fall=1 from=3u to=3.4u
meas tran edge_lower when v(cmp_lower)=half rise=1 from=3u to=3.4u
meas tran cross_upper when v(sig)=vth_level fall=1 from=3u to=3.4u
meas tran edge_upper when v(cmp_upper)=half rise=1 from=3u to=3.4u
let lower_delay_ns = (edge_lower - cross_lower)*1e9
let upper_delay_ns = (edge_upper - cross_upper)*1e9
print lower_delay_ns upper_delay_ns

* DELAY AT 3 MV OVERDRIVE
meas tran cross_small when v(sig)=vth_level fall=1 from=3.5u to=3.9u
meas tran edge_small when v(cmp_upper)=half rise=1 from=3.5u to=3.9u
let overdrive_delay_ns = (edge_small - cross_small)*1e9
print overdrive_delay_ns

* MASK LATCH
meas tran straddle_lower max v(hit_lower) from=4.4u to=4.95u
meas tran straddle_upper max v(hit_upper) from=4.4u to=4.95u
meas tran cmp_straddle max v(cmp_lower) from=4.52u to=4.6u
meas tran after_lower max v(hit_lower) from=4.95u to=5.4u
meas tran after_upper max v(hit_upper) from=4.95u to=5.4u
let straddle_hits = (straddle_lower gt half) + (straddle_upper gt half)
let hits_after_release = (after_lower gt half) + (after_upper gt half)
let cmp_high_at_release = cmp_straddle gt half
print straddle_hits hits_after_release cmp_high_at_release

* SUPPLY CURRENT
meas tran supply avg i(vdd) from=0.2u to=0.45u
let supply_ua = -supply*1e6
meas tran upper_supply avg i(vupper) from=0.2u to=0.45u
let discriminator_ua = upper_supply*1e6
print supply_ua discriminator_ua
.endc
.end
