Begrise channel, rising-edge widths from 5 to 100 fC with the reset, for the model's agreement
.param qa=5f ta=20n qb=0 tb=1u
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.param width={reset_width}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.shaper) v(hit_lower) v(hit_upper) v(vdd)
foreach charge 5 10 20 50 100
  alterparam qa={$charge}e-15
  reset
  tran 50p 120n 0 100p
  wrdata channel_{$charge}.dat v(step) v(xdut.shaper) v(hit_lower) v(hit_upper) v(vdd)
end
.endc
.end
