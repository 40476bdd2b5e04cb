# Routed timing at one corner

# Load the routed netlist and its extracted parasitics
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design assembler
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Set the derate here as well, so that the figures keep it whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check that every endpoint is constrained
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
    error "the constraints leave paths untimed"
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# Report the worst slack in ns
puts "slack setup [format %.4f [worst_slack -max]]"
puts "slack hold [format %.4f [worst_slack -min]]"
