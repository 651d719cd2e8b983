# Figures for the flow bench, from the final session with its parasitics
set path $::env(REPORTS_DIR)/kosrin_final.rpt
set report [open $path w]

foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_%s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold_slack_%s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# worst slack by capturing clock
foreach corner $::env(CORNERS) {
  foreach clock [lmap item [all_clocks] {get_full_name $item}] {
    foreach {check side} {setup max hold min} {
      set ends [find_timing_paths -path_delay $side -to [get_clocks $clock] -corner $corner -group_path_count 1]
      set slacks [lmap end $ends {get_property $end slack}]
      if {[llength $slacks]} {
        puts $report [format "%s_slack_%s_%s %.4f" $check $corner $clock [tcl::mathfunc::min {*}$slacks]]
      }
    }
  }
}

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if { ![[$instance getMaster] isFiller] && [[$instance getMaster] getType] == "CORE" } {
    incr cells
  }
}
puts $report "cells $cells"
puts $report "flops [llength [all_registers -edge_triggered]]"

# antenna check on the final routing
puts $report "antennas [check_antennas -report_file $::env(REPORTS_DIR)/kosrin_final_antennas.log]"
close $report

# the constraints as this session holds them, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/kosrin_final.sdc
