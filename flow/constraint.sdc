current_design band_select

# The flow takes the synthesis target from a line "set clk_period" by pattern.
set clk_period 5.0

create_clock -name div_clk -period $clk_period [get_ports div_clk]

# PORT BUDGETS
# code and done feed the receiver's logic on div_clk, and target comes from it and is held
# through a search, so a fifth of the period is left outside the block. ref_clk, start, rst_n
# and en land on synchronisers, where the same budget only keeps the port paths short.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock div_clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock div_clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
