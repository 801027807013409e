current_design cgreg

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
