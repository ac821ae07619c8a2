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
* Estimates of the routes from the array's bias to the channel's edge, about
* 500 um each at 0.1 fF/um, until the array is drawn.
xroute_csa ib_csa 0 cparasitic c=50f
xroute_shaper ib_shaper 0 cparasitic c=50f
xroute_lower ib_lower 0 cparasitic c=50f
xroute_upper ib_upper 0 cparasitic c=50f
