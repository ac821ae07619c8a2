Begrise discriminator alone, delay from the threshold crossing to cmp at 2 mV overdrive
.include $ROOT/build/cells/bias.spice

* SUPPLY AND LEVELS
* The threshold is the lower tap, 6 mV under a 0.80 V baseline.
vsupply vdd 0 {vdd}
vbaseline vbl 0 0.800
vthreshold thr 0 0.794

* BIAS
xbias vdd 0 ib_csa ib_shaper ib_lower ib_upper bias
xcsa ib_csa ib_csa vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshaper ib_shaper ib_shaper vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xupper ib_upper ib_upper vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* DISCRIMINATOR
* The input steps from the baseline to 2 mV past the tap in 1 ns. The mask
* pulse at the start sets the latch, since the operating point can leave it
* undecided.
vsignal sig vbl pwl(0 0 40n 0 41n -8m)
vmask mask 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
vclear clear 0 0
xdut vdd 0 sig thr ib_lower mask clear cmp hit discriminator
ccmp cmp 0 10f
chit hit 0 10f

.save v(sig) v(thr) v(cmp) v(hit) v(vdd)
.tran 10p 100n 0 50p

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]
meas tran crossing when v(sig)=0.794 fall=1 from=40n
meas tran cmp_edge when v(cmp)=half rise=1 from=40n
meas tran hit_edge when v(hit)=half rise=1 from=40n
meas tran cmp_before max v(cmp) from=10n to=40n
let delay_ns = (cmp_edge - crossing)*1e9
let hit_delay_ns = (hit_edge - crossing)*1e9
let high_before = cmp_before gt half
print delay_ns hit_delay_ns high_before
.endc
.end
