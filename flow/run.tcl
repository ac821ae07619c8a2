set root [file normalize [file join [file dirname [info script]] ..]]
set work $root/build/flow
set results $work/results/ihp-sg13g2/sequencer/base
set logs $work/logs/ihp-sg13g2/sequencer/base
set reports $work/reports/ihp-sg13g2/sequencer/base

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc figure {text pattern what} {
  if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
    fail "no $what found"
  }
  return $value
}

proc slurp {path} {
  if {[catch {open $path} channel]} { fail "cannot read $path" }
  set text [read $channel]
  close $channel
  return $text
}

if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2

# FLOW
file delete -force $work
file mkdir $work
set env(NUM_CORES) 2
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work finish >& $work/flow.log}]} {
  fail "the flow stopped, see $work/flow.log"
}

# ACTIVITY
# The routed netlist runs armed and quiet, then at a 1 MHz event rate, and each
# run leaves a VCD for the power report.
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set activity $work/activity_tb
if {[catch {exec iverilog -g2012 -o $activity $root/flow/activity_tb.sv $results/6_final.v \
               $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v >& $work/activity_compile.log}]} {
  fail "the gate-level testbench did not compile, see $work/activity_compile.log"
}
foreach {run options} {idle {} events +events} {
  set vcd($run) $work/activity_$run.vcd
  if {[catch {exec vvp -n $activity +vcd=$vcd($run) {*}$options >& $work/activity_$run.log}]
      || ![regexp -line {^activity_tb: } [slurp $work/activity_$run.log]]} {
    fail "the gate-level $run run failed, see $work/activity_$run.log"
  }
}

# ROUTING VIOLATIONS
set drc [figure [slurp $logs/5_2_route.json] {"detailedroute__route__drc_errors":\s*([0-9]+)} "DRC count after detailed route"]

# TIMING
# Each corner is timed in a session of its own, because one session with both corners can
# mix their clock latencies.
set corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib
             typical sg13g2_stdcell_typ_1p20V_25C.lib}
foreach {corner liberty} $corners {
  set log $work/timing_$corner.log
  array set env [list TIMING_RESULTS $results TIMING_LIBERTY $platform/lib/$liberty \
      TIMING_SDC $root/flow/constraint.sdc TIMING_CORNER $corner \
      TIMING_VCD_IDLE $vcd(idle) TIMING_VCD_EVENTS $vcd(events)]
  if {[catch {exec openroad -threads 2 -no_init -no_splash -exit $root/flow/timing.tcl >& $log}]} {
    fail "timing at $corner stopped, see $log"
  }
  set text [slurp $log]
  set slack($corner,setup) [figure $text "^setup_slack_${corner}_ns = (\\S+)$" "setup slack at $corner"]
  set slack($corner,hold) [figure $text "^hold_slack_${corner}_ns = (\\S+)$" "hold slack at $corner"]
  set antennas [figure $text {^antenna_violations = (\S+)$} "antenna count"]
}

# POWER
# Three reports at the typical corner: the default activity, the idle run and
# the event run.
set totals {}
foreach {match value} [regexp -all -inline -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [slurp $work/timing_typical.log]] {
  if {![string is double -strict $value]} { fail "garbled total power at typical" }
  lappend totals $value
}
if {[llength $totals] != 3} { fail "[llength $totals] power reports at typical, expected 3" }
set annotations [regexp -all -inline -line {^unannotated\s+(\S+)$} [slurp $work/timing_typical.log]]
if {[llength $annotations] != 4 || [lindex $annotations 1] != 0 || [lindex $annotations 3] != 0} {
  fail "the VCD runs did not annotate every pin, see $work/timing_typical.log"
}
lassign $totals power idle events

puts "violations = [expr {$drc + $antennas}]"
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = $slack($corner,setup)"
  puts "hold_slack_${corner}_ns = $slack($corner,hold)"
}
# The typical corner, 1.2 V and 25 C, matches the channel's power row. The
# event figure assumes delay 0 and width 7 as in the channel benches, one event
# every 1 us at a seeded phase to the clock, and cmp_upper held from the event
# until 2 ns after rst_shaper rises, when S2 and S3 have cleared the shaper.
puts [format "power_uw = %.1f" [expr {$power * 1e6}]]
puts [format "power_idle_uw = %.1f" [expr {$idle * 1e6}]]
puts [format "power_1mhz_uw = %.1f" [expr {$events * 1e6}]]
