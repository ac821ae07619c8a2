Begrise channel, supply power over 1 us with one 20 fC event
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.param qa=20f ta=100n qb=0 tb=2u width={reset_width}

.control
set num_threads=1
save i(vsupply) i(vreference) v(vdd)
tran 100p 1u 0 200p
meas tran supply_current avg i(vsupply) from=10n to=1u
meas tran reference_current avg i(vreference) from=10n to=1u
* The ladder is fed by the bench reference and counted with the supply.
let power_mw = (-supply_current*v(vdd)[0] - reference_current*0.8)*1e3
let reference_uw = -reference_current*0.8e6
print power_mw reference_uw
.endc
.end
