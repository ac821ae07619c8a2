foreach name {results liberty sdc corner} {
  set $name $::env(TIMING_[string toupper $name])
}

read_liberty $liberty
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# A slack near 1e30 means that no path was constrained.
foreach {name side} {setup -max hold -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e3} {
    puts stderr "no constrained $name path at $corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}

puts "antenna_violations = [check_antennas]"

# POWER
# First at OpenSTA's default activity, 0.1 transitions per clock period and a
# duty of 0.5 on every input, then idle with every input held, which leaves the
# clock tree and the flops' clock pins.
report_power
set_power_activity -input -activity 0.0 -duty 0.0
report_power
