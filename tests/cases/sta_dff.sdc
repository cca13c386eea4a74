# Constraints for the STA netlist (flow/sta_check.tcl)
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_delay 1.0 -clock clk [get_ports {din rst_n}]
set_input_transition 0.1 [get_ports {din rst_n}]
set_output_delay 1.0 -clock clk [get_ports dout]
set_load 0.005 [get_ports dout]
