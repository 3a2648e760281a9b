# pll_ctrl constraints

current_design pll_ctrl

# Reference clock
create_clock -name ref_clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ref_clk]

# Ports
# The register bus and rst_n come from reference-clocked logic beside the PLL and settle within
# 2 ns of the edge. The outputs drive band switches, pump enables, the preset and the divider
# select of the analog blocks, which only need them settled within 2 ns before the next edge.
# fb4 and lc are asynchronous and land on two-flop synchronisers, so the same budget only bounds
# the wire to the first stage.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max 2.0 -clock ref_clk $inputs
set_input_delay -min 0.1 -clock ref_clk $inputs
set_output_delay -max 2.0 -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Derate of 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
