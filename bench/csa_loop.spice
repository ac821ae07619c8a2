Begrise CSA loop gain, biased from the bias cell, with the reset switches open and closed

* SUPPLY, REFERENCE AND DETECTOR
vsupply vdd 0 {vdd}
vreference vref_source 0 0.8
rreference vref_source vref 50
cdetector in 0 10p
xinject in inject cap_cmim w=10u l=10u
rinject inject 0 50

* LEAVES AS IN THE CHANNEL
* The CSA takes its current through vbias so that the operating current is printed.
xbias vdd 0 ib_csa ib_shaper ib_lower ib_upper bias
vbias ib_amp ib_csa 0
xladder vref 0 vbl vtl vth ladder
xamp vdd 0 in amp_out ib_amp csa_amp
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
vmask mask 0 0

* LOOP PROBE
* Tian's double injection at the amplifier output. The series source sits between the
* amplifier and every other load on the output node.
vprobe csa amp_out dc 0 ac 1
iprobe 0 csa dc 0 ac 0

* RESET
* Gain 0 holds the switches open and gain 1 closes them. S2 and S3 close with S1, as
* in the channel, so the reset loop sees C1 on the op-amp's summing node.
erst_amp rst_amp 0 vdd 0 0
erst_shaper rst_shaper 0 vdd 0 0

* S1 BOOST
* The operating point cannot charge the boost capacitor, so S1's gate is held at 0.8 vdd
* above sw in the reset runs (0.85 V at ss_1v08_m40 in the event transients). rboost
* stays at 1 Tohm while the switches are open.
vboost boost_source xfeedback.sw {0.8*vdd}
rboost boost_source xfeedback.gate 1e12

* SINK PROBES
* Extracted devices are renumbered, so the sink's current and the saturation margins
* of the sink and its cascode are read from copies of M6 and M5 whose terminals follow
* the cell's nodes.
esink_gate probe_gate 0 xamp.vbnf 0 1
esink_drain probe_drain 0 xamp.sink 0 1
xsink_probe probe_drain probe_gate 0 0 sg13_lv_nmos w=648u l=2u ng=54 m=1
+ as=126.7p ad=123.1p ps=693.1u pd=668.5u
ecascode_gate cascode_gate 0 xamp.vcs 0 1
ecascode_drain cascode_drain 0 amp_out 0 1
xcascode_probe cascode_drain cascode_gate probe_drain 0 sg13_lv_nmos w=240u l=0.4u ng=24 m=1
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u

.control
set num_threads=1
* With every switch closed the operating point at ss_1v08_m40 converges only by the
* transient fallback, whose default 10 us leaves the 8 us bias filters unsettled.
optran 1 1 1 100n 100u 0
set sweep = ( dec 40 10 10g )
save v(csa) v(amp_out) i(vprobe) i(vbias) v(in) v(xfeedback.gate)

* SWITCHES OPEN
op
let bias_ua = i(vbias)*1e6
let sink_ua = @n.xsink_probe.nsg13_lv_nmos[ids]*1e6
let sink_device_margin_mv = (@n.xsink_probe.nsg13_lv_nmos[vds] - @n.xsink_probe.nsg13_lv_nmos[vdss])*1e3
let sink_cascode_margin_mv = (@n.xcascode_probe.nsg13_lv_nmos[vds] - @n.xcascode_probe.nsg13_lv_nmos[vdss])*1e3
let sink_margin_mv = (sink_device_margin_mv + sink_cascode_margin_mv - abs(sink_device_margin_mv - sink_cascode_margin_mv))/2
echo "bias_ua = $&bias_ua"
echo "sink_ua = $&sink_ua"
echo "sink_device_margin_mv = $&sink_device_margin_mv"
echo "sink_cascode_margin_mv = $&sink_cascode_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
ac $sweep
let open_gain = -v(amp_out)/v(in)
meas ac gain_1mhz find vm(open_gain) at=1meg
let open_gain_1mhz = gain_1mhz
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac $sweep

* SWITCHES CLOSED
alter @erst_amp[gain] = 1
alter @erst_shaper[gain] = 1
alter @rboost[resistance] = 1
op
let reset_switch_vgs_op = v(xfeedback.gate) - v(in)
echo "reset_switch_vgs_op = $&reset_switch_vgs_op"
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac $sweep
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac $sweep

* TIAN LOOP GAIN
setplot ac1
let tv = -ac1.v(amp_out)/ac1.v(csa)
let ip = -ac2.i(vprobe)
let ti = -ip/(ip + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_db=0 fall=last
meas ac phase_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity/1e6

setplot ac3
let tv = -ac3.v(amp_out)/ac3.v(csa)
let ip = -ac4.i(vprobe)
let ti = -ip/(ip + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_reset when loop_db=0 fall=last
meas ac phase_reset find loop_phase at=unity_reset
let phase_margin_reset_deg = 180 + phase_reset
let unity_gain_reset_mhz = unity_reset/1e6

echo "open_gain_1mhz = $&ac1.open_gain_1mhz"
echo "phase_margin_deg = $&ac1.phase_margin_deg"
echo "unity_gain_mhz = $&ac1.unity_gain_mhz"
echo "phase_margin_reset_deg = $&ac3.phase_margin_reset_deg"
echo "unity_gain_reset_mhz = $&ac3.unity_gain_reset_mhz"
.endc
.end
