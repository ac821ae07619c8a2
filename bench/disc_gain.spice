Begrise lower discriminator first stage, gain and saturation margins at the trip point

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref 0 0.8

* LEAVES AS IN THE CHANNEL
* The input pair is balanced on the lower tap, where the comparator trips.
xbias vdd 0 ib_csa ib_shaper ib_lower ib_upper bias
xladder vref 0 vbl vtl vth ladder
xcsa ib_csa ib_csa vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshaper ib_shaper ib_shaper vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xupper ib_upper ib_upper vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vsig sig vtl dc 0 ac 1
xlower vdd 0 sig vtl ib_lower mask cmp cmp hit discriminator
vmask mask 0 0
* bias routes, the fixture's estimates
xroute_csa ib_csa 0 cparasitic c=50f
xroute_shaper ib_shaper 0 cparasitic c=50f
xroute_lower ib_lower 0 cparasitic c=50f
xroute_upper ib_upper 0 cparasitic c=50f

.control
set num_threads=1
op

* SATURATION MARGINS
let margin_m1 = @n.xlower.xm1.nsg13_lv_nmos[vds] - @n.xlower.xm1.nsg13_lv_nmos[vdss]
let margin_m2 = @n.xlower.xm2.nsg13_lv_nmos[vds] - @n.xlower.xm2.nsg13_lv_nmos[vdss]
let margin_mt1 = @n.xlower.xmt1.nsg13_lv_nmos[vds] - @n.xlower.xmt1.nsg13_lv_nmos[vdss]
let margin_m3 = @n.xlower.xm3.nsg13_lv_pmos[vds] - @n.xlower.xm3.nsg13_lv_pmos[vdss]
let margin_m4 = @n.xlower.xm4.nsg13_lv_pmos[vds] - @n.xlower.xm4.nsg13_lv_pmos[vdss]
let margin_mt4 = @n.xlower.xmt4.nsg13_lv_nmos[vds] - @n.xlower.xmt4.nsg13_lv_nmos[vdss]
let margins = vector(6)
let margins[0] = margin_m1
let margins[1] = margin_m2
let margins[2] = margin_mt1
let margins[3] = margin_m3
let margins[4] = margin_m4
let margins[5] = margin_mt4
let first_margin_mv = 1000*vecmin(margins)
let tail_ua = @n.xlower.xmt1.nsg13_lv_nmos[ids]*1e6
let output_level = v(xlower.stage1_sig)
echo "first_margin_mv = $&first_margin_mv"
echo "tail_ua = $&tail_ua"
echo "first_output_v = $&output_level"

* SMALL-SIGNAL GAIN
ac dec 10 1k 1g
let first = mag(v(xlower.stage1_thr) - v(xlower.stage1_sig))
meas ac low_gain find first at=10k
let relative = first/low_gain
meas ac corner_frequency when relative=0.7071
let first_gain = low_gain
let first_bandwidth_mhz = corner_frequency/1e6
echo "first_gain = $&first_gain"
echo "first_bandwidth_mhz = $&first_bandwidth_mhz"
.endc
.end
