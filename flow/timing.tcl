# Slack of the routed sar_ctrl at the slow and fast corners, on parasitics extracted afresh

set results $::env(RESULTS_DIR)
set report $::env(TIMING_REPORT)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

# The platform's LEF gives the cuts no resistance, so they are set to sky130A's nominal figures.
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
  [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}

# slow with maximum RC, fast with minimum RC
define_process_corner -ext_model_index 0 X
foreach {corner rc} {slow max fast min} {
  extract_parasitics -ext_model_file $rules.$rc.calibre
  write_spef $results/6_final_$corner.spef
}

proc read_parasitics {results} {
  foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final_$corner.spef
  }
}

# The SDC asks for arrivals, which fixes each net's reduced model, so the parasitics are read again after it.
read_parasitics $results
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]
read_parasitics $results

proc section {report title args} {
  set out [open $report a]
  puts $out "== $title"
  close $out
  report_checks {*}$args -format slack_only -digits 3 >> $report
}

close [open $report w]
foreach corner {slow fast} {
  section $report "setup $corner" -path_delay max -corner $corner
  section $report "hold $corner" -path_delay min -corner $corner
}

# Outputs timed from the clk port itself, as the analog benches see them. With an output delay of a whole period,
# each output's slack is its clock-to-output delay, negated.
set period [get_property [get_clocks clk] period]
set_output_delay -clock clk -max $period [all_outputs]
set_output_delay -clock clk -clock_fall -max $period -add_delay [get_ports rst]
section $report "output slow" -path_delay max -corner slow -to [all_outputs]

puts "Worst clock-to-output delay from the clk port at ss, as a negative slack"
report_checks -path_delay max -corner slow -to [all_outputs] -fields {fanout cap slew} -digits 3
