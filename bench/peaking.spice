Begrise channel, peaking time of a 20 fC event with the reset disabled
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.param qa=20f ta=20n qb=0 tb=1u width=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.shaper)
tran 50p 150n 0 100p
wrdata peaking.dat v(step) v(xdut.shaper)
.endc
.end
