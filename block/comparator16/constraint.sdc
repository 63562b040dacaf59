# VIRTUAL CLOCK
# The comparator has no register. A virtual clock times the paths from the
# input ports to the output ports, with a fifth of the period on each side.
current_design comparator16

set clk_name vclk
set clk_period 5.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_inputs]
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
