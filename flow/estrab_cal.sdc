# ESTRAB search logic constraints

current_design estrab_cal

# Bench clock at 1 MHz
# Setup uncertainty allows 1 ns of jitter on the bench's buffered clock. Hold compares
# launch and capture on the same edge, so only a small skew margin is kept there.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Bench drivers
# Every input reaches the logic through a kit buffer, which the bench drives with 2 ns edges.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Comparator
# CMP changes only after STROBE has reached the latch, and the trim bench reads the
# latch's decision 55 ns after its strobe. 200 ns leaves room for a slow decision near
# zero input and for the SR stage and its buffer. The earliest change is a few ns after
# the edge that raised STROBE.
set_input_delay -clock clk -max 200 [get_ports cmp]
set_input_delay -clock clk -min 2 [get_ports cmp]

# Enable and reset
# The bench moves EN and rst_n on the falling edge, half a period after the rising edge,
# through a kit buffer of a few ns.
set_input_delay -clock clk -max 510 [get_ports {en rst_n}]
set_input_delay -clock clk -min 490 [get_ports {en rst_n}]

# Outputs to the analog side
# Each output drives the A pin of a sky130_fd_sc_hd__buf_2 (1.6 fF) and a short wire.
# The switches, DAC and latch must see a new level within half a period, and nothing on
# the analog side samples an output at the clock edge.
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max 500 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
