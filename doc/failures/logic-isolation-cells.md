# Isolation cells in the mapped control logic

## Seen

The first mapping of pll_ctrl to sky130_fd_sc_hd placed 23 sky130_fd_sc_hd__lpflow_inputiso1p_1 and 33 sky130_fd_sc_hd__lpflow_isobufsrc_1 among its ordinary gates.

## Cause

abc takes every cell of the Liberty whose function fits. The lpflow cells are isolation and retention cells for switched power domains. They fit as AND and OR gates, but a flow treats them as cells not to use, and pll_ctrl has one always-on domain.

## Fix

The logic bench passes `-dont_use sky130_fd_sc_hd__lpflow_*` to abc. The mapped netlist then holds no lpflow cell.

## Run

Yosys synthesis of `rtl/pll_ctrl.sv` to `sky130_fd_sc_hd__tt_025C_1v80.lib`, as the logic bench runs it.
