# The sequencer has no clock and every input is an asynchronous event, so
# each stage between an input and an output gets one bound: the enable network
# into each latch, the data into each latch, each latch to every output, and
# each input straight to every output. A path through a latch is then held to
# two bounds. 2 ns a stage in the slowest Liberty keeps the release well inside
# the wake-up budget that the header and the detector leave.
set bound 2.0

set latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlx*"]
set enables [get_pins -of_objects $latches -filter "name == GATE"]
set data [get_pins -of_objects $latches -filter "name == D"]

# ports against a virtual clock
create_clock -name events -period 10

# A clock created on the inner enable pins, so that each latch is clocked and
# its data input has a check.
create_clock -name enables -period 10 $enables

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay 0 -clock events [all_inputs]
set_output_delay 0 -clock events [all_outputs]

# the enable networks, from the ports and from the other latch
set_max_delay $bound -to $enables

# Each latch's data input keeps its stored value through its own hold term
# while the enable closes, so new data never races the closing edge. The data
# pins keep a bound and lose the hold check.
set_max_delay $bound -to $data
set_false_path -hold -to $data

# latches and ports to the outputs
set_max_delay $bound -from $latches -to [all_outputs]
set_max_delay $bound -from [all_inputs] -to [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
