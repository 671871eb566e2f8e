# eis_seq constraints

current_design eis_seq

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Clock gate
# The latch is transparent while clk is low and the AND passes clk only while it is high,
# so the gate is timed by the inferred clock gating check at the AND and gets half a period.
set_clock_gating_check -setup 0.2 -hold 0.1

# Reset and enable
# rst_n and en are asynchronous to clk. They clear the registers directly, and their
# release reaches the logic only through the latch and the two-stage synchroniser, so
# they are bounded to one period and have no hold check.
set_max_delay $clk_period -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# Comparator decision
# cmp comes from the comparator's latch, which is strobed by the strobe register and is
# read one cycle later, so it is timed as an input that settles within half a period.
# It never moves until a clock-to-output after the strobe edge, which sets the minimum.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports cmp]
set_input_delay -clock clk -min 0.3 [get_ports cmp]

# Controls to the macro's own inverters
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
