# rastel_gray_cross: two unrelated clocks; the only paths between them are the
# Gray bits into the rastel__sync2_1 synchronisers, which are asynchronous.
current_design rastel_gray_cross
create_clock -name wclk -period 10.0 [get_ports wclk]
create_clock -name rclk -period 7.0  [get_ports rclk]
set_clock_groups -asynchronous -group [get_clocks wclk] -group [get_clocks rclk]
set_clock_uncertainty 0.2 [all_clocks]
# inputs and outputs of each domain: 20 % of its period outside
set_input_delay  2.0 -clock wclk [get_ports {winc wrst_in_n}]
set_input_delay  1.4 -clock rclk [get_ports {rinc rrst_in_n}]
set_output_delay 2.0 -clock wclk [get_ports {wptr[*]}]
set_output_delay 1.4 -clock rclk [get_ports {rwgray[*] rwptr[*] rptr[*] rempty rextra}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
