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
      TIMING_SDC $root/flow/constraint.sdc TIMING_CORNER $corner]
  if {[catch {exec openroad -threads 2 -no_init -no_splash -exit $root/flow/timing.tcl >& $log}]} {
    fail "timing at $corner stopped, see $log"
  }
  set text [slurp $log]
  set slack($corner,setup) [figure $text "^setup_slack_${corner}_ns = (\\S+)$" "setup slack at $corner"]
  set slack($corner,hold) [figure $text "^hold_slack_${corner}_ns = (\\S+)$" "hold slack at $corner"]
  set antennas [figure $text {^antenna_violations = (\S+)$} "antenna count"]
  set totals [regexp -all -inline -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text]
  if {[llength $totals] != 4 || ![string is double -strict [lindex $totals 1]] || ![string is double -strict [lindex $totals 3]]} {
    fail "no default and idle total power at $corner"
  }
  set power($corner) [lindex $totals 1]
  set idle($corner) [lindex $totals 3]
}

puts "violations = [expr {$drc + $antennas}]"
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = $slack($corner,setup)"
  puts "hold_slack_${corner}_ns = $slack($corner,hold)"
}
# The typical corner, 1.2 V and 25 C, matches the channel's power row.
puts [format "power_uw = %.1f" [expr {$power(typical) * 1e6}]]
puts [format "power_idle_uw = %.1f" [expr {$idle(typical) * 1e6}]]
