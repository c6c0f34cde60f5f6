# The final database at one corner, with its own extraction and the 5% derate

set corner $::env(TIMING_CORNER)
set key [string toupper $corner]

# One corner's Liberty
foreach lib $::env(${key}_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)

# Parasitics of this corner
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(${key}_RC_RULES)
set spef $::env(RESULTS_DIR)/6_final_$corner.spef
write_spef $spef
read_spef $spef

set_propagated_clock [all_clocks]

# Set again after the SDC, so that the figures carry the derate whatever the SDC says
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Every endpoint constrained
if {![check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay \
        -no_output_delay -multiple_clock -loops -generated_clocks]} {
  error "the constraints leave paths untimed at corner $corner"
}

# Worst paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Written last, so that a session that stops early leaves no figures
set figures [open $::env(REPORTS_DIR)/7_timing_$corner.txt w]
puts $figures "corner $corner"
puts $figures "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns [format %.4f [worst_slack -min]]"
close $figures
