Begrise channel, a 100 fC event that arrives while the reset is being released
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.param qa=100f ta=20n qb=0 tb=1u width=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.shaper) v(vdd) v(xdut.cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper) v(mask) v(rst_shaper)

* 100 fC reference peak, reset disabled
tran 50p 150n 0 100p
wrdata peak.dat v(step) v(xdut.shaper)

* A 100 fC event, then a second 100 fC event 3 ns before S2 and S3 open at
* 87 ns (reset asserted at 37 ns, then reset_width + ShaperLag cycles): still
* above the upper threshold when the mask is due to fall.
alterparam width=$&reset_cycles
alterparam qb=100f
alterparam tb=84n
reset
tran 50p 450n 0 100p
wrdata late.dat v(step) v(xdut.shaper) v(vdd) v(xdut.cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper) v(mask) v(rst_shaper)

.endc
.end
