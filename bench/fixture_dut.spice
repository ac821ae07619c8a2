* The channel under test with its output loads and the shared bias

xdut vdd 0 in vref rst_amp rst_shaper mask hit_lower hit_upper cmp_upper
+ ib_csa ib_shaper ib_lower ib_upper channel
chit_lower hit_lower 0 10f
chit_upper hit_upper 0 10f
ccmp_upper cmp_upper 0 5f

* SHARED BIAS
* The bias sits on the channel's own supply and ground, as on the chip.
xbias vdd 0 ib_csa ib_shaper ib_lower ib_upper bias

* BIAS ROUTES
.include $ROOT/bench/bias_routes.spice
xroutes ib_csa ib_shaper ib_lower ib_upper 0 bias_routes
