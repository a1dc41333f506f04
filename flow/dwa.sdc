# CLOCKS
# clk_out at 20 MHz (fast mode); strobe high from 12.5 ns into phase 1 until just before phase 1 ends
create_clock -name clk -period 50 [get_ports clk]
create_clock -name strobe -period 50 -waveform {12.5 24} [get_ports strobe]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# a DAC driver's select gates and wiring
set_load 0.02 [all_outputs]

# DECISION TO DAC
# The comparators decide under 2 ns after the strobe (12.5 ns), and the DAC drivers need select
# by 19.5 ns: the thermometer-to-select path gets its 5 ns from the ports' delays.
set thermometer [get_ports {thermometer[*]}]
set_input_delay -clock clk -max 14.5 $thermometer
set_input_delay -clock clk -min 12.5 $thermometer
set_output_delay -clock clk -max 30.5 [get_ports {select[*]}]
set_output_delay -clock clk -min 0 [get_ports {select[*]}]

# STATIC AND REGISTERED PORTS
# settings, static through a run, budgeted as if from a register on clk
set settings [get_ports {dwa_en dither_en}]
set_input_delay -clock clk -max 5 $settings
set_input_delay -clock clk -min 0 $settings
set registered [get_ports {code[*] dither_high[*] dither_low[*]}]
set_output_delay -clock clk -max 25 $registered
set_output_delay -clock clk -min 0 $registered
# rotation lines settle while the strobe is high
set_output_delay -clock strobe -clock_fall -max 1 [get_ports {rotation[*]}]
set_output_delay -clock strobe -clock_fall -min 0 [get_ports {rotation[*]}]

# RESET
# rst_n is released while clk_out is held, up to the next edge of the bench clock: asynchronous,
# bounded in delay, with no removal check against an edge that does not come
set_max_delay -ignore_clock_latency 5 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
