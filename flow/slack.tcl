foreach library $::env(BIST_LIBERTY) {
    read_liberty $library
}
read_db $::env(BIST_ODB)
read_sdc $::env(BIST_SDC)
read_spef $::env(BIST_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "constraints_clean = [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
