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
# The latch moves only while clk is low, so the AND's inferred gating check gets half a period.
set_clock_gating_check -setup 0.2 -hold 0.1

# Reset and enable
# Both are asynchronous and released through the latch and the synchroniser, so one period bounds them.
set_max_delay $clk_period -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# Comparator decision
# cmp settles within half a period of strobe and is read a cycle later, so it is timed, not synchronised.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports cmp]
set_input_delay -clock clk -min 0.3 [get_ports cmp]

# Controls to the macro's own inverters
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
