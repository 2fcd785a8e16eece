# Worst slack of the routed logic at one corner

foreach name {SLACK_CORNER SLACK_ODB SLACK_SDC SLACK_LIB SLACK_RCX} {
    if {![info exists ::env($name)]} {
        puts stderr "slack: $name is not set"
        exit 2
    }
}
set corner $::env(SLACK_CORNER)

# Load one corner's Liberty with the routed design
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(SLACK_RCX)

# Report setup and hold in ns
puts "slack $corner: setup_slack_ns = [worst_slack -max]"
puts "slack $corner: hold_slack_ns = [worst_slack -min]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
