* Begrise read-out channel: leaves from cells/, wired by hand

.subckt channel vdd vss in vref rst_amp rst_shaper mask hit_lower hit_upper cmp_upper
+ ib_csa ib_shaper ib_lower ib_upper

* THRESHOLDS
xladder vref vss vbl vtl vth ladder

* CHARGE AMPLIFIER
xamp vdd vss in csa ib_csa csa_amp
xfeedback vdd vss in csa rst_amp csa_feedback

* SHAPER
xnetwork vdd vss csa sum shaper rst_shaper shaper_network
xopamp vdd vss vbl sum shaper ib_shaper rst_shaper shaper_amp

* DISCRIMINATORS
* The upper gate is released by the lower comparator, so an event that
* straddles the mask release gives no hit pair.
xlower vdd vss shaper vtl ib_lower mask cmp_lower cmp_lower hit_lower discriminator
xupper vdd vss shaper vth ib_upper mask cmp_lower cmp_upper hit_upper discriminator

* WIRE LOAD ESTIMATES
xwires in csa sum shaper ib_shaper vbl vtl vth cmp_lower vss channel_wires

.ends channel

* WIRE LOAD ESTIMATES
* Routes between the blocks of one channel, about 200 um each at 0.1 fF/um.
* The drawn core carries its own wiring, so these are only the routes between
* its cells and to the blocks that are not drawn yet. The benches that wire the
* leaves themselves place the same estimates.
.subckt channel_wires in csa sum shaper ib_shaper vbl vtl vth cmp_lower vss
xwire_in in vss cparasitic c=20f
xwire_csa csa vss cparasitic c=20f
xwire_sum sum vss cparasitic c=10f
xwire_shaper shaper vss cparasitic c=30f
xwire_ib_shaper ib_shaper vss cparasitic c=20f
xwire_vbl vbl vss cparasitic c=20f
xwire_vtl vtl vss cparasitic c=20f
xwire_vth vth vss cparasitic c=20f
xwire_cmp cmp_lower vss cparasitic c=10f
.ends channel_wires
