read_liberty $::env(CONTROLLER_LIBERTY)
read_verilog $::env(CONTROLLER_NETLIST)
link_design scan_ctrl

# LOADS
set_wire_load_model -name $::env(CONTROLLER_WIRE_LOAD)
create_clock -name clk -period $::env(CONTROLLER_PERIOD_NS) [get_ports clk]
set_input_transition 0.1 [all_inputs]

# Each control output drives one logic input buffer of the periphery, whose pin charge the analog
# bench does not see because a bridge drives it.
proc pin_cap {cell} {
  return [get_property [get_lib_pins */$cell/A] capacitance]
}
set_load [pin_cap sg13g2_buf_1] [get_ports {wsel[*] wsel_ref wdata[*] en}]
set_load [pin_cap sg13g2_buf_4] [get_ports {rsel[*] rsel_ref wen pre_b ren}]
set_load [pin_cap sg13g2_buf_8] [get_ports strobe]

# ACTIVITY AND POWER
read_vcd -scope $::env(CONTROLLER_SCOPE) $::env(CONTROLLER_VCD)
report_activity_annotation
report_power -digits 6
