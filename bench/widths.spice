Begrise channel, rising-edge widths from 5 to 100 fC with the reset, and the upper tap against the 5 fC peak
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.param qa=5f ta=20n qb=0 tb=1u width=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.shaper) v(xdut.vth) v(vdd) v(hit_lower) v(hit_upper)

* 5 fC PEAK
* The reset is disabled here because closing S2 and S3 can cut the peak short or
* dip below it.
tran 50p 150n 0 100p
wrdata peak_5.dat v(step) v(xdut.shaper) v(xdut.vth)

* WIDTHS
alterparam width=$&reset_cycles
foreach charge 5 10 20 50 100
  alterparam qa={$charge}e-15
  reset
  tran 50p 180n 0 100p
  wrdata widths_{$charge}.dat v(step) v(xdut.shaper) v(vdd) v(hit_lower) v(hit_upper)
end
.endc
.end
