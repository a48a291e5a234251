set sta_gated_clock_checks_enabled 1
set sta_recovery_removal_checks_enabled 1
set sta_preset_clear_arcs_enabled 0

read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design dzcal
read_spef $::env(LOGIC_SPEF)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINT CHECKS
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked logic"
}

# REPORTS
foreach delay {max min} {
  report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SUMMARY
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
if {$setup_slack > 1e6 || $hold_slack > 1e6} {
  error "no constrained path"
}
puts "endpoints [llength [sta::endpoints]]"
puts [format "setup_slack_ns %.4f" $setup_slack]
puts [format "hold_slack_ns %.4f" $hold_slack]
