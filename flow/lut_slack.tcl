# Worst setup and hold slack of the routed look-up logic at one corner, from the flow's final
# database, SDC and extracted parasitics (6_final.*). One corner is loaded at a time, as sign-off
# times it. Run by flow/lut_flow.sh:
#   RESULTS=... CORNER=slow LIB=... openroad -exit flow/lut_slack.tcl
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose -unconstrained_endpoints -no_clock -loops
report_checks -path_delay min_max -digits 4 -format full_clock_expanded
