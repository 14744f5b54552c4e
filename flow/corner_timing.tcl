# canary-therm corner timing

# Load the routed design with one corner's Liberty
read_liberty $env(CORNER_LIBERTY)
read_db $env(CORNER_ODB)
read_sdc $env(CORNER_SDC)
set_propagated_clock [all_clocks]

# Apply the derates here as well, so that the figures never rest on the SDC's own
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract at the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(CORNER_RCX_RULES)
write_spef $env(CORNER_SPEF)
read_spef $env(CORNER_SPEF)

# Stop if the constraints leave any port or register untimed
if {![check_setup -verbose]} {
  error "incomplete constraints"
}

# Report
report_checks -path_delay min_max -group_path_count 3 -digits 3 > $env(CORNER_PATHS)
report_worst_slack -max -digits 4 > $env(CORNER_REPORT)
report_worst_slack -min -digits 4 >> $env(CORNER_REPORT)
