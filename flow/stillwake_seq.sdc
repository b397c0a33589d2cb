# stillwake_seq constraints, 20 MHz bench clock

set clock_period 50.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# EN and BIAS_OK reset the sequencer asynchronously and are released through its own synchroniser.
set_false_path -from [get_ports {en bias_ok}]

# HOLD is static, and is still timed as if it came from a clocked source.
set_input_delay $io_delay -clock clk [get_ports {hold[*]}]
set_output_delay $io_delay -clock clk [get_ports {fc clamp ready chop smp}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en bias_ok hold[*]}]
set_load 0.02 [all_outputs]

# Sign-off derate, also seen by the flow's repair
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
