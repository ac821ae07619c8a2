Begrise channel, one 100 fC event with the reset
.csparam event_charge=100e-15
.csparam phases=1
.csparam phase_step=0
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.include $ROOT/bench/event_runs.spice
.end
