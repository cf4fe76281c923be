# sar_ctrl timing at one corner

read_liberty $::env(INTRIP_LIBERTY)
read_verilog $::env(INTRIP_NETLIST)
link_design sar_ctrl
read_spef $::env(INTRIP_SPEF)

# constrain the built tree
set ::clock_tree_built 1
source $::env(INTRIP_SDC)

# count driven nets without parasitics
# The tree's dummy loads (clkload) drive no net, so only drivers with a net count.
set listing $::env(INTRIP_REPORT).annotation
report_parasitic_annotation -report_unannotated > $listing
set handle [open $listing]
set unannotated 0
foreach line [lrange [split [read $handle] \n] 1 end] {
    set name [string trim $line]
    if {$name eq "" || [string match Found* $name]} continue
    set net [get_nets -quiet -of_objects [get_pins -quiet $name]]
    if {$net ne "" && $net ne "NULL"} {
        incr unannotated
    }
}
close $handle

# write the figures and the worst paths
set report $::env(INTRIP_REPORT)
set handle [open $report w]
puts $handle "corner $::env(INTRIP_CORNER)"
puts $handle "unannotated nets $unannotated"
close $handle
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
set paths $::env(INTRIP_REPORT).paths
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap} > $paths
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap} >> $paths
