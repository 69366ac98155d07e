read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design frotx_seq
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
