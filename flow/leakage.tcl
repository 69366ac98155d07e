read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design frotx_seq

# No clock and no transitions anywhere, so that the report holds leakage alone
set_power_activity -global -density 0
set_power_activity -input -density 0
report_power -digits 4
