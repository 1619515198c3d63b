# ---------------------------------------------------------------------------
#  timing.tcl   per-corner timing of the routed vt_ctrl
# ---------------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $::env(FLOW_RESULTS)

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# ---------------------------------------------------------------------------
#  Slack
# ---------------------------------------------------------------------------

foreach corner {slow fast} {
  foreach delay {max min} {
    puts "=== checks $corner $delay"
    report_checks -corner $corner -path_delay $delay -group_path_count 1 -digits 4
  }
}

# ---------------------------------------------------------------------------
#  Design rules
# ---------------------------------------------------------------------------

puts "=== rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

# Loads on every net, clock nets included
set limit 8
set over 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set loads 0
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal]} { incr loads }
  }
  if {$loads > $limit} {
    puts "net [$net getName] drives $loads loads"
    incr over
  }
}
puts "nets_over_fanout $over"
puts "=== end"
