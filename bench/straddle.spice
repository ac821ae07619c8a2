Begrise channel, a 10 fC event that straddles the mask release after a 100 fC event
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
* The mask falls at 102 ns: the clock edge at 27 ns sees the 100 fC crossing, the
* reset asserts two edges later and lasts reset_width + ShaperLag + MaskHold cycles.
.param qa=100f ta=20n qb=10f tb=91n
.param width={reset_width}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.shaper) v(vdd) v(xdut.cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper) v(mask)
tran 50p 450n 0 100p
wrdata straddle.dat v(step) v(xdut.shaper) v(vdd) v(xdut.cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper) v(mask)
.endc
.end
