# Place and route of the control logic

`pll_ctrl` is placed and routed on sky130_fd_sc_hd with the stock OpenROAD flow scripts (`/opt/orfs/flow`, or `ORFS_FLOW`). `flow/config.mk` sets up the design and `flow/pll_ctrl.sdc` constrains it. Yosys reads the SystemVerilog through its slang front end. The core is sized for 40% utilisation at the floorplan, and the flow times and repairs the logic at two corners in one session:

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

## Constraints

The reference clock `clk` has a period of 10 ns and 0.1 ns of uncertainty. Every delay is derated by 5% (0.95 early, 1.05 late), and hold repair keeps a margin of 0.1 ns.

| Ports | Delay from the reference edge | Reason |
|---|---|---|
| `reg_addr`, `reg_wdata`, `reg_we`, `rst_n` | 0.1 ns min, 2.0 ns max | driven by reference-clocked logic beside the PLL |
| `fb4`, `lc` | 0.1 ns min, 2.0 ns max | asynchronous, into two-flop synchronisers, so the budget only bounds the wire to the first stage |
| every output | 0 ns min, 2.0 ns max | band switches, pump enables, preset, divider select, acquisition mode and the register read, settled 2 ns ahead of the next edge |

Inputs are driven by sky130_fd_sc_hd__buf_4 and every output carries 10 fF.

## Running it

Run the flow alone with:

```
make flow
```

Every output goes to `build/flow/`, which the script empties first. The final database, GDS and netlist are `build/flow/results/sky130hd/pll_ctrl/base/6_final.*`, and the reports are under `build/flow/reports/sky130hd/pll_ctrl/base/`. The flow runs on one thread unless `FLOW_CORES` is set.

The `flow` bench (`python3 -m sukvane.benches.flow`) runs the same script and then reads the flow's own reports. It fails if a report is missing, older than the bench's start, or lacks a section or a number.

| Figure | Source |
|---|---|
| `setup_slack_ns` | least slack of the max paths in `6_finish.rpt`, over both corners and checked against its worst slack line |
| `hold_slack_ns` | least slack of the min paths in `6_finish.rpt`, over both corners |
| `logic_power_mw` | larger total of the two corners in the report_power section of `6_finish.rpt`, with OpenSTA's default switching activity |
| `route_violations` | last violation count of detailed routing in `5_2_route.log`, which must match the entries of `5_route_drc.rpt` |
| `gate_reset_unknowns` | output bits that read x or z when the logic bench's reset test runs on `6_final.v` |

The gate-level reset test builds `6_final.v` under Icarus with the PDK's cell models (`primitives.v` and `sky130_fd_sc_hd.v`, with `FUNCTIONAL` and a flip-flop delay of 1 ns). Its first sample is taken 3 ns into reset, after the reset has reached every flip-flop (`doc/failures/gate-reset-first-sample.md`). The bench fails on any unknown bit, because no row reads that figure. The logic power is reported apart from the analog power of the loop.

## Results

These come from `signoff sim signoff/sukvane.toml flow -j 1 --out build/flow_sim` on commit ac2c638, with the flow on one thread while the machine was busy with another run. The same command on commit 3c48486 gave the same figures.

| Figure | Value | Row |
|---|---|---|
| Setup slack, worst of slow and fast | 0.38 ns (slow) | met, at least 0 |
| Hold slack, worst of slow and fast | 0.11 ns (fast) | met, at least 0 |
| Routing violations | 0 | met, at most 0 |
| Logic power | 2.12 mW at fast, 1.46 mW at slow | |
| Unknown outputs after reset, final netlist | 0 | |

The worst setup path runs from the `fb4` edge register (`fb4_last`) into the search's best-band register at the slow corner, where the least clock period is 9.62 ns, so the logic has little room left at 100 MHz. The worst hold path is the second stage of the `lc` synchroniser at the fast corner, which hold repair brought to its 0.1 ns margin. The routed design has 1351 standard cells (131 flip-flops and 115 timing repair buffers among them) with 10424 µm² of cell area, in a core of 21088 µm² before filler.

The flow took 357 s of wall time, most of it in detailed routing (194 s) and global routing (102 s, of which 82 s went to pin access). The whole bench took 357 s and 5.9 processor-minutes (400 s and 6.6 processor-minutes on commit 3c48486).
