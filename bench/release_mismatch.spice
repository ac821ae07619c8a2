Begrise channel, one 5 fC event with the reset, for the mismatch samples
.csparam event_charge=5e-15
.csparam phases=1
.csparam phase_step=0
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/bench/fixture_sequencer.spice
.include $ROOT/bench/event_runs.spice
.end
