set period 10.0

create_clock -name clk -period $period [get_ports clk]

# Comparator outputs settle 3 ns after the strobe edge. Host inputs get the same budget.
set_input_delay 4.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]

# The row and column drivers need about 2 ns ahead of the next edge.
set_output_delay 2.0 -clock clk [all_outputs]
