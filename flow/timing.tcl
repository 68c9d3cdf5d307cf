# lo_align_ctrl's routed layout at one corner alone

foreach liberty $::env(LIBERTY) {
    read_liberty $liberty
}
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# The derate is set again here so that the figures never depend on what the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Checks
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
    error "the constraints leave paths unchecked"
}

# Paths
report_checks -path_delay max -group_path_count 8 -format end -digits 3
report_checks -path_delay min -group_path_count 8 -format end -digits 3
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts "slack setup $::env(TIMING_CORNER) [format %.4f [worst_slack -max]]"
puts "slack hold $::env(TIMING_CORNER) [format %.4f [worst_slack -min]]"
