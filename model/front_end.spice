Begrise front end, 5 fC step of the CSA and the shaper with every switch open
.param qa=5f ta=20n qb=0 tb=10u
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice

* SWITCH PINS
* Held low through the sequencer's driver resistance
vidle idle 0 0
rrst_amp idle rst_amp 500
rrst_shaper idle rst_shaper 500
rmask idle mask 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.csa) v(xdut.shaper) v(hit_lower) v(hit_upper) v(vdd)
tran 50p 1200n 0 100p
linearize v(step) v(xdut.csa) v(xdut.shaper) v(hit_lower) v(hit_upper) v(vdd)
wrdata front_end.dat v(step) v(xdut.csa) v(xdut.shaper) v(hit_lower) v(hit_upper) v(vdd)
.endc
.end
