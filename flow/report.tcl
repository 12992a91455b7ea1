# INPUTS
# benches/flow.py runs this once for each corner, with only that corner's Liberty loaded.
foreach name {FLOW_RESULTS FLOW_SDC FLOW_CORNER FLOW_LIBERTY} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "report.tcl: $name is not set" }
}
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# DESIGN
suppress_message STA 1212
foreach library $::env(FLOW_LIBERTY) { read_liberty $library }
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# CONSTRAINTS
# rst_n and clk_ok have no input delay by design, so that one check is left out.
foreach problem [sta::check_timing_cmd 0 1 1 1 1 1 1] {
  puts "flow_report $corner problem [lindex $problem 0] [lrange $problem 1 end]"
}

# CELLS
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
puts "flow_report $corner cells $cells"
puts "flow_report $corner flops [llength [all_registers -cells -edge_triggered]]"

# SLACK
# The worst path of each path group, with its check: setup and recovery, output and path delay alike.
foreach {side check} {max setup min hold} {
  foreach path [find_timing_paths -path_delay $side -group_path_count 1 -endpoint_path_count 1] {
    set endpoint [get_full_name [$path pin]]
    puts "flow_report $corner $check [$path check_role] [format %.3f [get_property $path slack]] $endpoint"
  }
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
puts "flow_report $corner done"
