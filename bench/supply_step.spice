Begrise channel, idle, 20 mV steps of its supply and of its ground, either way with a 1 ns edge

* SUPPLY, GROUND, REFERENCE AND DETECTOR
* The channel's ground vss_chip steps against the bench's ground, and its supply
* rides on it. The reference, the clock and the sequencer stay on the bench's
* ground, and the detector returns to the channel's ground as it does on the chip.
.param supply_step=20m ground_step=0 step_time=150n
vground vss_chip 0 pwl(0 0 {step_time} 0 {step_time+1n} {ground_step})
vsupply vdd vss_chip pwl(0 {vdd} {step_time} {vdd} {step_time+1n} {vdd+supply_step})
vreference vref_source 0 0.8
rreference vref_source vref 50
cdetector in vss_chip 10p
xinject in inject cap_cmim w=10u l=10u
rinject inject vss_chip 50

* CHANNEL AND LOADS
.include $ROOT/netlist/channel.spice
xdut vdd vss_chip in vref rst_amp rst_shaper mask hit_lower hit_upper cmp_upper
+ ib_csa ib_shaper ib_lower ib_upper channel
chit_lower hit_lower 0 10f
chit_upper hit_upper 0 10f
ccmp_upper cmp_upper 0 5f

* SHARED BIAS AND ITS ROUTES
* The bias steps with the channel's supply and ground, as on the chip. The
* route loads are the fixture's estimates.
xbias vdd vss_chip ib_csa ib_shaper ib_lower ib_upper bias
.include $ROOT/bench/bias_routes.spice
xroutes ib_csa ib_shaper ib_lower ib_upper vss_chip bias_routes

.include $ROOT/bench/fixture_sequencer.spice
.param width={reset_width}

.control
set num_threads=1
save v(xdut.shaper) v(xdut.vbl) v(xdut.csa) v(vss_chip) v(hit_lower) v(hit_upper) v(vdd)
let supply_hits = 0
let ground_hits = 0
let supply_move = 0
let ground_move = 0
let supply_csa = 0

* Kind 1 steps the supply alone, kind 2 the ground with the supply riding on it.
foreach kind 1 2
  if $kind eq 1
    set supply_share = 1
    set ground_share = 0
  else
    set supply_share = 0
    set ground_share = 1
  end
  foreach direction 1 -1
    alterparam supply_step = {$supply_share*$direction*20m}
    alterparam ground_step = {$ground_share*$direction*20m}
    reset
    tran 100p 600n 0 200p

    * The ground step moves the ladder against the reference, so the shaper is
    * read against vbl, which the taps follow.
    let shaper_rel = v(xdut.shaper) - $ground_share*v(xdut.vbl)
    let csa_rel = v(xdut.csa) - v(vss_chip)
    meas tran shaper_base avg shaper_rel from=50n to=145n
    meas tran shaper_high max shaper_rel from=150n to=600n
    meas tran shaper_low min shaper_rel from=150n to=600n
    meas tran csa_base avg csa_rel from=50n to=145n
    meas tran csa_high max csa_rel from=150n to=600n
    meas tran csa_low min csa_rel from=150n to=600n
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
    echo "kind $kind step $direction: shaper $&move_mv mV, csa $&csa_move_mv mV, hits $&run_hits"

    set run = $curplot
    setplot const
    if $kind eq 1
      let supply_hits = supply_hits + {$run}.run_hits
      let supply_move = (supply_move + {$run}.move + abs(supply_move - {$run}.move))/2
      let supply_csa = (supply_csa + {$run}.csa_move + abs(supply_csa - {$run}.csa_move))/2
    else
      let ground_hits = ground_hits + {$run}.run_hits
      let ground_move = (ground_move + {$run}.move + abs(ground_move - {$run}.move))/2
    end
  end
end

let supply_move_mv = supply_move*1e3
let supply_csa_move_mv = supply_csa*1e3
let ground_move_mv = ground_move*1e3
echo "supply_hits = $&supply_hits"
echo "supply_move_mv = $&supply_move_mv"
echo "supply_csa_move_mv = $&supply_csa_move_mv"
echo "ground_hits = $&ground_hits"
echo "ground_move_mv = $&ground_move_mv"
.endc
.end
