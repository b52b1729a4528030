# One corner's Liberty alone, the routed parasitics and the committed SDC
foreach liberty $::env(SAR_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(SAR_ODB)
read_spef $::env(SAR_SPEF)

set ::clock_tree_built 1
source $::env(SAR_SDC)

# en has no input delay on purpose, so that check is left out
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "== slack"
report_checks -path_delay min_max -group_path_count 1 -digits 4 -format end
puts "== end"

report_checks -path_delay max -group_path_count 5 -digits 4 -format full_clock_expanded > setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 -format full_clock_expanded > hold_paths.rpt
