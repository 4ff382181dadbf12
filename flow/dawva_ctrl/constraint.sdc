# Timing constraints of dawva_ctrl

set clock_period 50.0
set port_bound 10.0

create_clock -name CLK -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bound the asynchronous inputs
# PD resets the flip-flops and gates the clock, and G1, G0 and PD's release
# pass synchronisers, so only their delay is bounded and hold is not checked.
set asynchronous_inputs [get_ports {PD G1 G0}]
set_input_delay 0.0 -clock CLK $asynchronous_inputs
set_max_delay $port_bound -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Bound the outputs to the analog core
# The bias, reset and gain switches take these levels without a clock.
set_output_delay 0.0 -clock CLK [all_outputs]
set_max_delay $port_bound -to [all_outputs]
set_false_path -hold -to [all_outputs]
