# Unknown outputs in the first sample of the gate-level reset test

## Seen

The logic bench's reset test, run on the flow's final netlist with the PDK's cell models, reported all 22 output bits unknown, every one of them already in the first sample.

## Cause

The test takes its first sample 1 ps after it pulls `rst_n` low. The RTL clears its registers at once, but the cell models give every flip-flop a delay of 1 ns (`UNIT_DELAY`), so at 1 ps each output still held its initial x. The delay is kept, because without it the flip-flops race the zero-delay buffers of the clock tree.

## Fix

The reset test waits `LOGIC_RESET_SETTLE_PS` before its first sample, 1 ps unless set. The flow bench sets it to 3000 ps for the netlist, which is still inside the 8 cycles of reset, and every output then reads 0 or 1 from the first sample on.

## Run

`signoff sim signoff/sukvane.toml flow -j 1 --out build/flow_sim`, and the same test run by hand on the first flow's `6_final.v`.
