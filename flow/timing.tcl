read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef sequencer.spef
read_spef sequencer.spef

# the SDC sets loads, which are timed wrongly until the SPEF is read once more
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef sequencer.spef

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# reports
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# a path that is not timed must not pass as met
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
  puts $problems
  puts "check_setup found paths that are not timed"
  exit 1
}

foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e6} {
    puts "no constrained $name path"
    exit 1
  }
  puts "worst_${name}_ns [format %.4f [sta::time_sta_ui $slack]]"
}
