current_design alsrep_cal

create_clock -name clk -period 10.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the benches drive every macro pin through buf_2 and load every output with 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The core takes clk from the macro pin and not through this tree, so every port delay
# counts from the clock at the port.

# processor requests, launched on the rising edge and changed 0.3 ns after it as in the benches
set processor_inputs [get_ports {rst_n addr[*] we din[*] wl_en}]
set_input_delay -clock clk -max 0.3 $processor_inputs
set_input_delay -clock clk -min 0.3 $processor_inputs

# core request pins, against the input latches' setup and hold of 0.3 ns at the rising edge
set request_outputs [get_ports {core_addr[*] core_we core_din[*] core_wl_en code[*]}]
set_output_delay -clock clk -max 0.3 $request_outputs
set_output_delay -clock clk -min -0.3 $request_outputs

# The core also gates its wordlines with the live wl_en pin, so core_wl_en may change only
# while clk is low. This hold check keeps it behind the falling edge that launches it.
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports core_wl_en]

# the processor samples ready and fail as the core samples a request
set status_outputs [get_ports {ready fail}]
set_output_delay -clock clk -max 0.3 $status_outputs
set_output_delay -clock clk -min -0.3 $status_outputs

# Read data changes in the high phase of a read, between the earliest dout change and the
# access time of the macro bench over the five corners, both from the rising edge.
set_input_delay -clock clk -max 2.29 [get_ports {core_dout[*]}]
set_input_delay -clock clk -min 0.99 [get_ports {core_dout[*]}]

# The flag is set at the falling edge that ends a read and held to the next one, with the
# flag bench's delays from that edge over the five corners.
set_input_delay -clock clk -clock_fall -max 0.49 [get_ports core_flag]
set_input_delay -clock clk -clock_fall -min 0.15 [get_ports core_flag]
