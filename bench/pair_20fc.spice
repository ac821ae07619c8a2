Begrise channel, two 20 fC events 200 ns apart with the reset
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.param qa=20f ta=20n qb=20f tb=220n width={reset_width}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.shaper) v(vdd) v(hit_lower) v(hit_upper)
tran 50p 420n 0 100p
wrdata pair.dat v(step) v(xdut.shaper) v(vdd) v(hit_lower) v(hit_upper)
.endc
.end
