# levelstamp assembler constraints

current_design assembler

# Clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load ports
set channel_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the ports from the mean clock arrival at the registers once the tree is built, because
# the array's tree delivers clk to the assembler's registers and the channel and the readout
# are timed against that arrival, not against the clk pin
source $::env(SIGNOFF_SDC_TCL)
set outside [at_mean_arrival clk]

# The channel's outputs are not launched by clk. PH, CK0 and Q are frozen before LATCH rises and
# are captured at least two clock edges later, and LATCH, CAL and the resets change once per
# conversion, through synchronisers or while the channel is held. They are timed as if launched
# at a clk edge with 3 ns of the period spent in the channel, which keeps the decode well inside
# one period, and with no minimum delay, because an edge can arrive at any time.
set_input_delay {*}$outside -max 3.0 $channel_inputs
set_input_delay {*}$outside -min 0.0 $channel_inputs

# CODE and its flags are read by the column readout at the array's edge. Its line and capture
# register take 4 ns of the period, and the readout holds nothing beyond the clock edge.
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
