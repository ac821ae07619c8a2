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
# At OpenSTA's default activity, 0.1 transitions per clock period and a duty
# of 0.5 on every input, then from the gate-level runs. Inputs held at zero
# activity are no longer a measure of idle power, because OpenSTA takes the
# gated clock as a free-running clock and toggles every register behind it.
if {$corner eq "typical"} {
  report_power
  foreach run {idle events} {
    read_vcd -scope activity_tb/dut $::env(TIMING_VCD_[string toupper $run])
    report_activity_annotation
    report_power
  }
}
