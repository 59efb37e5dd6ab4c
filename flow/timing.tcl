# Routed counter timing at one corner

# Load one corner
read_liberty $::env(COUNTER_LIBERTY)
read_verilog $::env(COUNTER_NETLIST)
link_design hopjit_popcount

# Apply the constraints with the built tree
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(COUNTER_SDC)
read_spef $::env(COUNTER_SPEF)
set reports $::env(COUNTER_REPORTS)

# List outputs without a net
# The clock tree's dummy loads drive no net, so they carry no parasitics.
set unconnected [open $reports/unconnected.rpt w]
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
    if {[$pin net] eq "NULL"} {
        puts $unconnected [get_full_name $pin]
    }
}
close $unconnected

# Write the reports
write_sdc -no_timestamp $reports/applied.sdc
report_parasitic_annotation -report_unannotated > $reports/parasitics.rpt
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 20 -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 20 -digits 4 > $reports/hold.rpt
