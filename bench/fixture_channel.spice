* One channel from netlist/channel.spice in the fixture
.include $ROOT/netlist/channel.spice
.include $ROOT/bench/fixture_dut.spice
