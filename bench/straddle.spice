Begrise channel, a 10 fC event that straddles the mask release after a 100 fC event
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
* The 100 fC event's reset opens S2 and S3 at 92.3 ns and the mask falls at
* 107.3 ns at tt and both ss corners (87.3 and 102.3 ns at ff_1v32_125, whose
* crossing is seen one clock earlier). The 10 fC event straddles that release
* only if its lower comparator is high when the mask falls: at ss_1v08_m40 it
* takes 15.4 ns from the charge to the lower hit, more than the 15 ns between
* S2 and S3 opening and the mask falling, so it arrives before S2 and S3 open.
* Earlier than about 88 ns the held shaper absorbs too much of it. Placed by a
* sweep at ss_1v08_m40 (doc/design_failures.rst); the measure prints the lead
* as straddle_lead_ns and fails when there is none.
.param qa=100f ta=20n qb=10f tb=89.5n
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
