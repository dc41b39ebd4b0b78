# korq_ctrl routed timing at one corner, on the layout's own parasitics

# Environment: KORQ_ODB, KORQ_LIBERTY (one corner's), KORQ_SDC, KORQ_SPEF.
read_db $::env(KORQ_ODB)
read_liberty $::env(KORQ_LIBERTY)
read_sdc $::env(KORQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(KORQ_SPEF)

# List constraint gaps between markers: anything printed there fails the run
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# List unannotated drivers, and the output pins that drive no net (tie cells'
# unused half, the tree's dummy loads), which need no parasitics
report_parasitic_annotation -report_unannotated
foreach pin [get_pins */*] {
  if {[get_property $pin direction] eq "output" && [get_nets -quiet -of_objects $pin] in {"" NULL}} {
    puts "unconnected output [get_full_name $pin]"
  }
}

# Report worst slack over every check: setup and recovery, hold and removal
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
