# Range decoder constraints

current_design cfg

# RNG is a static pin, so the enables need only settle well inside the generator's own
# 500 ns settling time. A 10 ns virtual clock with 2 ns of input and output delay still
# holds every path from RNG to an enable to a few nanoseconds.
create_clock -name static -period 10.0
set_input_delay 2.0 -clock static [all_inputs]
set_output_delay 2.0 -clock static [all_outputs]

# drive from a small buffer, load with the switch gates and their wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate every delay by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95
