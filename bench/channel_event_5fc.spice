Begrise channel cell as extracted, one 5 fC event with the reset at two arrival phases half a clock period apart
.csparam event_charge=5e-15
.csparam phases=2
.csparam phase_step=2.5e-9
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_dut.spice
.include $ROOT/bench/fixture_sequencer.spice
.include $ROOT/bench/event_runs.spice
.end
