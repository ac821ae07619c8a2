Begrise shaper op-amp loop gain, biased from the bias cell, with the reset switches open and closed

* SUPPLY, REFERENCE AND DETECTOR
vsupply vdd 0 {vdd}
vreference vref_source 0 0.8
rreference vref_source vref 50
cdetector in 0 10p
xinject in inject cap_cmim w=10u l=10u
rinject inject 0 50

* LEAVES AS IN THE CHANNEL
* The op-amp takes its current through vbias so that the operating current is printed.
xbias vdd 0 ib_csa ib_shaper ib_lower ib_upper bias
vbias ib_opamp ib_shaper 0
xladder vref 0 vbl vtl vth ladder
xamp vdd 0 in csa ib_csa csa_amp
xfeedback vdd 0 in csa rst_amp csa_feedback
xnetwork vdd 0 csa sum shaper rst_shaper shaper_network
xopamp vdd 0 vbl sum drive ib_opamp rst_shaper shaper_amp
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
* Tian's double injection between the op-amp output and the network and discriminators.
* vprobe carries the voltage injection, iprobe the current injection.
vprobe drive shaper dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* RESET
* Gain 0 holds the switches open and gain 1 closes them. S1 closes with S2 and S3, as
* in the channel, so the CSA drives C1 through its own reset loop.
erst_amp rst_amp 0 vdd 0 0
erst_shaper rst_shaper 0 vdd 0 0

.control
set num_threads=1
set sweep = ( dec 40 1k 2g )
save v(drive) i(vprobe) i(vbias) v(xopamp.reset_plate)

* SWITCHES OPEN
op
let bias_ua = i(vbias)*1e6
let reset_plate_offset_mv = (v(xopamp.reset_plate) - v(drive))*1e3
echo "bias_ua = $&bias_ua"
echo "reset_plate_offset_mv = $&reset_plate_offset_mv"
ac $sweep
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac $sweep

* SWITCHES CLOSED
alter @erst_amp[gain] = 1
alter @erst_shaper[gain] = 1
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac $sweep
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac $sweep

* TIAN LOOP GAIN
setplot ac1
let loop = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(drive) - ac1.v(drive)*ac2.i(vprobe)) + ac1.v(drive) + ac2.i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180/pi*unwrap(ph(loop))
meas ac unity when loop_db=0 fall=last
meas ac phase_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity/1e6
let dc_gain_db = loop_db[0]

setplot ac3
let loop = -1/(1 - 1/(2*(ac3.i(vprobe)*ac4.v(drive) - ac3.v(drive)*ac4.i(vprobe)) + ac3.v(drive) + ac4.i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180/pi*unwrap(ph(loop))
meas ac unity_reset when loop_db=0 fall=last
meas ac phase_reset find loop_phase at=unity_reset
let phase_margin_reset_deg = 180 + phase_reset
let unity_gain_reset_mhz = unity_reset/1e6

echo "phase_margin_deg = $&ac1.phase_margin_deg"
echo "unity_gain_mhz = $&ac1.unity_gain_mhz"
echo "dc_gain_db = $&ac1.dc_gain_db"
echo "phase_margin_reset_deg = $&ac3.phase_margin_reset_deg"
echo "unity_gain_reset_mhz = $&ac3.unity_gain_reset_mhz"
.endc
.end
