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
.include $ROOT/bench/bias_routes.spice
xroutes ib_csa ib_shaper ib_lower ib_upper 0 bias_routes

* DEVICE PROBES
* Extracted devices are renumbered, so the saturation margins and the tail current are
* read from copies of M1, M2, MT1, M3, M4 and MT4 whose terminals follow the cell's nodes.
eprobe_sig probe_sig 0 xlower.stage1_sig 0 1
eprobe_thr probe_thr 0 xlower.stage1_thr 0 1
eprobe_tail probe_tail 0 xlower.tail1 0 1
eprobe_nbias probe_nbias 0 xlower.nbias 0 1
eprobe_load probe_load 0 xlower.load_gate 0 1
eprobe_input probe_input 0 sig 0 1
eprobe_tap probe_tap 0 vtl 0 1
xm1 probe_sig probe_input probe_tail 0 sg13_lv_nmos w=128u l=1u ng=16 m=1 as=25.52p ad=25.52p ps=142.4u pd=142.4u
xm2 probe_thr probe_tap probe_tail 0 sg13_lv_nmos w=128u l=1u ng=16 m=1 as=25.52p ad=25.52p ps=142.4u pd=142.4u
xmt1 probe_tail probe_nbias 0 0 sg13_lv_nmos w=24u l=1u ng=12 m=1 as=4.86p ad=4.86p ps=30.86u pd=30.86u
xm3 probe_sig probe_load vdd vdd sg13_lv_pmos w=64u l=1u ng=8 m=1 as=13.36p ad=13.36p ps=75.34u pd=75.34u
xm4 probe_thr probe_load vdd vdd sg13_lv_pmos w=64u l=1u ng=8 m=1 as=13.36p ad=13.36p ps=75.34u pd=75.34u
xmt4 probe_load probe_nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1 as=1.06p ad=1.06p ps=7.06u pd=7.06u

.control
set num_threads=1
op

* SATURATION MARGINS
let margin_m1 = @n.xm1.nsg13_lv_nmos[vds] - @n.xm1.nsg13_lv_nmos[vdss]
let margin_m2 = @n.xm2.nsg13_lv_nmos[vds] - @n.xm2.nsg13_lv_nmos[vdss]
let margin_mt1 = @n.xmt1.nsg13_lv_nmos[vds] - @n.xmt1.nsg13_lv_nmos[vdss]
let margin_m3 = @n.xm3.nsg13_lv_pmos[vds] - @n.xm3.nsg13_lv_pmos[vdss]
let margin_m4 = @n.xm4.nsg13_lv_pmos[vds] - @n.xm4.nsg13_lv_pmos[vdss]
let margin_mt4 = @n.xmt4.nsg13_lv_nmos[vds] - @n.xmt4.nsg13_lv_nmos[vdss]
let margins = vector(6)
let margins[0] = margin_m1
let margins[1] = margin_m2
let margins[2] = margin_mt1
let margins[3] = margin_m3
let margins[4] = margin_m4
let margins[5] = margin_mt4
let first_margin_mv = 1000*vecmin(margins)
let tail_ua = @n.xmt1.nsg13_lv_nmos[ids]*1e6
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
