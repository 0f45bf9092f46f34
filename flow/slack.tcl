read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design scan_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay $::env(DELAY) -format full_clock_expanded -digits 3
report_worst_slack -$::env(DELAY) -digits 4
