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

* ROUTE LOADS
xwires in csa sum shaper ib_shaper vbl vtl vth cmp_lower vss channel_wires

.ends channel

* ROUTE LOADS
* Capacitance of the routes between the leaves in the drawn channel cell
* (layout/channel.tcl): each net's total in `signoff extract
* signoff/channel_layout.toml channel`, less its total in the extracted
* leaves, on the layout of commit 9244950, whose GDS later commits left
* unchanged. The channel cell's own
* extraction carries them; for LVS the Makefile leaves xwires out. The benches
* that wire the leaves themselves place the same loads.
.subckt channel_wires in csa sum shaper ib_shaper vbl vtl vth cmp_lower vss
xwire_in in vss cparasitic c=34f
xwire_csa csa vss cparasitic c=47f
xwire_sum sum vss cparasitic c=8f
xwire_shaper shaper vss cparasitic c=42f
xwire_ib_shaper ib_shaper vss cparasitic c=18f
xwire_vbl vbl vss cparasitic c=46f
xwire_vtl vtl vss cparasitic c=31f
xwire_vth vth vss cparasitic c=20f
xwire_cmp cmp_lower vss cparasitic c=16f
.ends channel_wires
