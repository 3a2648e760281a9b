# pll_ctrl

`pll_ctrl` is the control logic of Sukvane. It is clocked by the 100 MHz reference, starts the loop, searches the oscillator band, sets the pump code from the band's measured gain, selects the acquisition mode, and watches lock. It is synthesisable SystemVerilog in `pll_ctrl.sv`.

Reset is asynchronous and active low (`rst_n`), and every output is a register output except `reg_rdata`, which is combinational from `reg_addr`. `fb4` and `lc` are asynchronous to `clk` and each passes through two flip-flops before it is used. Rising edges of `fb4` are counted after the synchroniser.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | reference clock, 100 MHz |
| rst_n | in | asynchronous reset, active low |
| fb4 | in | divider output divided by 4, asynchronous |
| lc | in | range detector output, high in fine mode, asynchronous |
| reg_addr[2:0] | in | register address |
| reg_wdata[7:0] | in | write data |
| reg_we | in | write strobe, sampled on the rising clock edge |
| reg_rdata[7:0] | out | read data of reg_addr, combinational |
| band[3:0] | out | ring band, 0 to 15, with the frequency rising with the band |
| div_sel[1:0] | out | divide by 6, 7, 8, 8 for codes 0 to 3 |
| cp_code[1:0] | out | pump scale 0.75, 1.0, 1.25, 1.5 for codes 0 to 3 |
| en_c, en_f | out | coarse and fine pump enables |
| preset | out | holds vctrl at the psel level and range_det in coarse mode |
| psel[1:0] | out | preset level 1/3, 1/2, 2/3 of VDD for codes 0 to 2 |
| acq4 | out | divided acquisition: the sequential detector's inputs divided by 4 and the range detector's thresholds a quarter of their normal ones |
| pd | out | power-down, high only in reset and the cycle after it |
| lock | out | lock detected |
| cal_fail | out | band search failed |

## Sequence

In reset `pd` and `preset` are high and both pumps are off. After reset the sequencer releases `pd`, holds `preset` at half of VDD, and waits 2000 cycles (20 µs) for the bias and vctrl.

The band search then runs with the pumps off and the divider at 8. Each count is a window of 512 cycles that opens 352 cycles after the band or `psel` last changed. The target is T = 16·N.

| Step | Windows | Action |
|---|---|---|
| Successive approximation | 4 | from band 0, for bit 3, 2, 1, 0 try the band with that bit set, and keep it if its count is at most T |
| Nearer band | 2 | count the band, then its neighbour across T (band + 1 below T, band − 1 otherwise) if there is one, and keep the nearer count (the band on a tie) |
| Gain and range | 2 | count the band with `psel` at 1/3 (c_lo) and 2/3 of VDD (c_hi) |
| Neighbour band | 0 or 2 | if T lies outside [c_lo, c_hi], count band + 1 (T > c_hi) or band − 1 (T < c_lo) at 1/3 and 2/3 of VDD if that band exists, and take it if its own c_lo ≤ T ≤ c_hi |
| Decide | 0 | fail if no counted band holds T, else set the pump code from d = c_hi − c_lo of the taken band |

A search therefore takes from 7 to 10 windows of 864 cycles each. The neighbour step covers a target that lies just past the edge of the nearer band at 1/3 or 2/3 of VDD, where the next band still holds it. It is taken at most once, so a target that falls between two bands ends in `cal_fail` after the neighbour has been counted.

The gap of 352 cycles is set by the preset. The ladder tap drives C1 through 20 kΩ at 1/2 of VDD and 13.3 kΩ at 1/3 and 2/3, and the ladder is the same xhigh_po as R1, so it follows R1's corner (17.36 kΩ for a drawn 15 kΩ at ss). At ss the worst case is 23.2 kΩ into 27.6 pF and C2, a time constant of 664 ns, and the gap must cover five of them (332 cycles). The rest covers the preset switch and the cycles that `psel` and `fb4` spend in their registers. A shorter gap leaves vctrl short of the new level for the start of the window. After a step from 2/3 to 1/3 of VDD a gap of 16 cycles leaves vctrl 18 to 36 mV high over the window, from ff to ss, which counts one or two edges too many.

The wanted pump scale is s = 0.198·T/d. The code is the one whose scale lies nearest s in log, with thresholds at the geometric midpoints 0.866, 1.118 and 1.369. The search fails if s is below 0.75/1.15 or above 1.5·1.15, because a scale outside the code range is an error and is never clamped.

After a successful search `div_sel` is set to the register's N, `preset` is released and the pumps are enabled by `en_c` and `en_f` of the control register. Acquisition starts with C1 near 2/3 of VDD, where the last window left it. Lock is declared when `lc` has been high for 64 cycles and a free-running window of 256 cycles counts 63 to 65 edges of `fb4`. Lock drops when a window counts fewer than 62 or more than 66 edges, or when `lc` has been low for 64 cycles. The loop then re-acquires without a search, and the whole sequence restarts from the 2000-cycle wait only if lock has not returned within 1000 cycles. If the first lock after a search has not come within 4000 cycles, the sequence restarts too.

## Divided acquisition

Bit 7 of the control register (`acq4`) selects the divided acquisition of "A Study on the Optimum Design of Charge Pump PLL with Dual Phase Frequency Detectors" (section 2.3). With `acq4` high the sequential detector compares every fourth reference edge with every fourth feedback edge, so its range grows to four reference periods and the coarse pump acts once every four cycles on the time between the divided edges. The range detector then hands over at a quarter of its normal duty thresholds, which is the same time error. The precharge detector and the fine pump are not divided.

The `acq4` output follows the register bit while the pumps are off and holds while they run (ACQUIRE, LOCKED and REACQUIRE). A search therefore takes the bit as it stands when the pumps start, and every acquisition until the pumps next stop uses it, including the re-acquisition after a loss of lock. A write while the loop runs reads back at once and shows in the status register only when it takes effect, at the next search (after the restart bit, a change of `div_sel`, or a lock that did not return). Write the restart bit with it to apply it at once. The mode is never switched with the pumps on, because the two dividers' phases are arbitrary at that moment: up to two reference periods would lie between the divided edges, and a loop in fine mode would be thrown back into acquisition.

After a failed search `cal_fail` is high, `lock` stays low, the pumps stay off and `preset` holds half of VDD until you write the restart bit or reset the block. Writing the restart bit, or writing a `div_sel` that differs from the current one, restarts the whole sequence from the 2000-cycle wait in any state.

## States

| Code | State | Outputs |
|---|---|---|
| 0 | OFF | reset and the first cycle after it, `pd` high |
| 1 | SETTLE | 2000-cycle wait, `preset` high at half of VDD |
| 2 | SEARCH | successive approximation and nearer band |
| 3 | GAIN | the two gain windows, and the neighbour's two |
| 4 | ACQUIRE | pumps on, waiting for the first lock |
| 5 | LOCKED | `lock` high |
| 6 | REACQUIRE | lock lost, waiting up to 1000 cycles |
| 7 | FAILED | `cal_fail` high |

The outputs follow the state one clock later, and the status register shows the state of that same cycle.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | control | div_sel[1:0] (1:0), en_c (2), en_f (3), band_override (4), code_override (5), restart (6, reads 0), acq4 (7) | 0x0e |
| 1 | band | band[3:0] (3:0), cp_code[1:0] (5:4) used under the overrides | 0x00 |
| 2 | status, read only | lock (0), cal_fail (1), state[2:0] (4:2), the `acq4` output (5), bits 7:6 read 0 | 0x00 |
| 3 | gain, read only | c_hi − c_lo of the band the search ended on, saturated to 0 and 255 | 0x00 |
| 4 | result, read only | band[3:0] (3:0) that the last search ended on, cp_code[1:0] (5:4) that the last successful search set | 0x10 |

Addresses 5 to 7 read 0. The band that the logic drives is on the `band` port. The result register holds the search's own choice, so under code_override it still shows the code that the search set, and after a search under band_override it shows the override band. The search ends on the neighbour band only if it holds the target. If it does not, `band` and the gain register go back to the band chosen before it. With band_override set, the next search skips the successive approximation and the nearer band, takes the band register's band, and still counts the two gain windows, so that the range check and the pump code come from that band. It never moves to a neighbour. With code_override set, `cp_code` is the band register's code at once.

## Verification

`python3 -m sukvane.benches.logic` (the `logic` bench) runs the reset test and the closed-loop cases in `tests/logic/` under Icarus with cocotb, and maps the logic to sky130_fd_sc_hd with Yosys. It prints `reset_unknown_outputs`, `failures`, `synth_cells` and `synth_area_um2`.

The cases run the logic against the sampled loop model, which charges C1 from the ladder under preset as the circuit does. Every search is compared with `band_search` in `model/search.py`, which takes the same steps with the same gap. Because the logic's windows open at another `fb4` phase than the model's, each window may count one edge more or fewer than the model, and the band, the gain, the result register and the number of windows are checked against every search that such counts allow. The lock cases run on the model bench's parameter sets in `tests/cases/`, which carry only the bands that the searches and a one-count error asked for. The cases of the sequencer's own behaviour run on the recorded tt set's blocks with sixteen synthetic bands 7% apart. One of them (`nearer_band_either`) puts the target at the geometric middle of two bands, so that one edge in either nearer-band window flips the choice, and it must lock in either band.

The model plays the divided detector whenever the logic drives `acq4` high. Three cases (`lock_acq4_tt_8`, `lock_acq4_ss_7` and `lock_acq4_ff_6`) search and lock with `acq4` set at each corner's recorded set. `acq4_phase_jump` locks with it on the sequencer's set, clears the bit in lock, and must keep the divided mode through the loss of lock that a 200 ns reference jump causes and through the re-acquisition after it, then acquire undivided after a restart. Every case checks on every cycle that `acq4` holds while the pumps run and that status bit 5 shows it.
