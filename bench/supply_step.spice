Begrise channel, idle, a 20 mV step on vdd either way with a 1 ns edge

* SUPPLY, REFERENCE AND DETECTOR
* The fixture's supply is a fixed source, so this deck keeps its own copy of those lines.
.param supply_step=20m step_time=150n
vsupply vdd 0 pwl(0 {vdd} {step_time} {vdd} {step_time+1n} {vdd+supply_step})
vreference vref_source 0 0.8
rreference vref_source vref 50
cdetector in 0 10p
xinject in inject cap_cmim w=10u l=10u
rinject inject 0 50

.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.param width={reset_width}

.control
set num_threads=1
save v(xdut.shaper) v(xdut.csa) v(hit_lower) v(hit_upper) v(vdd)
let hits = 0
let worst_move = 0
let worst_csa = 0

foreach direction 1 -1
  alterparam supply_step = {$direction*20m}
  reset
  tran 100p 600n 0 200p

  meas tran shaper_base avg v(xdut.shaper) from=50n to=145n
  meas tran shaper_high max v(xdut.shaper) from=150n to=600n
  meas tran shaper_low min v(xdut.shaper) from=150n to=600n
  meas tran csa_base avg v(xdut.csa) from=50n to=145n
  meas tran csa_high max v(xdut.csa) from=150n to=600n
  meas tran csa_low min v(xdut.csa) from=150n to=600n
  * Largest move from the baseline either way
  let move = (shaper_high - shaper_low + abs(shaper_high + shaper_low - 2*shaper_base))/2
  let csa_move = (csa_high - csa_low + abs(csa_high + csa_low - 2*csa_base))/2

  * HITS AFTER THE STEP
  * Rising crossings of half the supply on either hit output, counted sample by sample.
  * The control language reads > as a redirection, hence gt.
  let last = length(time) - 1
  let after = time[1,last] gt 150n
  let lower = v(hit_lower) gt v(vdd)[0]/2
  let upper = v(hit_upper) gt v(vdd)[0]/2
  let lower_rises = after*(lower[1,last] gt lower[0,last-1])
  let upper_rises = after*(upper[1,last] gt upper[0,last-1])
  let run_hits = mean(lower_rises)*length(lower_rises) + mean(upper_rises)*length(upper_rises)
  let move_mv = move*1e3
  let csa_move_mv = csa_move*1e3
  echo "step $direction: shaper $&move_mv mV, csa $&csa_move_mv mV, hits $&run_hits"

  set run = $curplot
  setplot const
  let hits = hits + {$run}.run_hits
  let worst_move = (worst_move + {$run}.move + abs(worst_move - {$run}.move))/2
  let worst_csa = (worst_csa + {$run}.csa_move + abs(worst_csa - {$run}.csa_move))/2
end

let supply_hits = hits
let supply_move_mv = worst_move*1e3
let csa_move_mv = worst_csa*1e3
echo "supply_hits = $&supply_hits"
echo "supply_move_mv = $&supply_move_mv"
echo "supply_csa_move_mv = $&csa_move_mv"
.endc
.end
