current_design biltick_ctrl

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# host side
set host_inputs [get_ports start]
set host_outputs [get_ports {code[*] valid ready accepted}]
set_input_delay -max 3.0 -clock clk $host_inputs
set_input_delay -min 0.5 -clock clk $host_inputs
set_output_delay -max 3.0 -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n sleep start}]
set_load 0.02 $host_outputs

# rst_n and sleep are asynchronous and carry no input delay. They reach the
# clear pins of their own synchronisers and, for sleep, the gates that take
# the analog down at once, whose path to the outputs is left untimed.
# Recovery and removal are timed from the synchronisers onward.
set_false_path -from [get_ports {rst_n sleep}]

# controls of the analog blocks, level shifters within the macro
set analog_outputs [get_ports {bias_en bias_fast ring_run}]
set_output_delay -max 1.0 -clock clk $analog_outputs
set_output_delay -min 0.0 -clock clk $analog_outputs
set_load 0.01 $analog_outputs

# The taps come from free-running rings and enter two-flop synchronisers,
# so they carry no timing against clk.
set_input_delay 0.0 -clock clk [get_ports {taps_a[*] taps_b[*]}]
set_false_path -from [get_ports {taps_a[*] taps_b[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
