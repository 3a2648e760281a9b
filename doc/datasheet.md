# Sukvane datasheet

Sukvane is an eight-phase clock generator for the receive side of a SKY130 1.8 V serial link. It multiplies a 100 MHz reference by 6, 7 or 8 in a charge-pump PLL, and its four-stage differential ring gives eight phases 45° apart at 600, 700 or 800 MHz for the samplers of several lanes. You integrate two parts: the analog core `pll_core`, a netlist of the kit's devices, and the control logic `pll_ctrl`, synthesisable SystemVerilog clocked by the reference.

The loop has two phase detectors. A sequential two-flop PFD drives a strong coarse pump while the loop acquires, and a dynamic precharge PFD drives a weak fine pump, 2.5 times smaller at every code, while it tracks. A range detector low-pass filters the coarse pulses and gives the loop filter to exactly one of the pumps. It enters fine mode below 20% duty and leaves it above 35%, and you can watch it on `lc`. The pump current is a VDD-ratio voltage across an xhigh_po resistor matched to the filter's R1, so the loop gain does not follow the bias current over corners. The ring has sixteen bands, set by 4-bit MIM band capacitors, and `pll_ctrl` picks one by counting the divided oscillator before it closes the loop.

## Block diagram

```
                 +------------------------------------------------------------+
 ref 100 MHz --->| pll_core                                                   |
                 |                                                            |
                 |  pfd_seq --upc,dnc--+--> cp_coarse ---+                    |
                 |                     |                 |                    |
                 |                     +--> range_det    +--> loop_filter     |
                 |                          lc, lcb to   |    R1, C1, C2,     |
                 |                          both pumps   |    preset          |
                 |  pfd_pre --upf,dnf-----> cp_fine -----+         |          |
                 |                                                 | vctrl    |
                 |                                                 v          |
                 |                                             vco_ctrl       |
                 |                                                 | biases   |
                 |                                                 v          |
                 |  div4 <--- div678 <--- phase_buf <-------- ring_core       |
                 |   |         | fb to    (clock)             4 stages,       |
                 |   |         | both PFDs                    16 bands        |
                 |   |                                             |          |
                 |   |                                       phase_buf x8 ----+--> ph0..ph7
                 |   |                                                        |
                 |   |  bias_gen feeds the pumps, range_det, vco_ctrl and     |
                 |   |  the phase buffers                                     |
                 +---|---------|----------^-----------------------------------+
                     | fb4     | lc       | pd, band[3:0], sel[1:0], code[1:0],
                     v         v          | en_c, en_f, preset, psel[1:0], acq4
                 +------------------------|-----------------------------------+
 rst_n --------->| pll_ctrl, clocked by ref                                   |--> lock, cal_fail
 reg_addr,       |  power-down release, 20 µs wait, band search, pump code,   |
 reg_wdata, ---->|  lock detection                                            |--> reg_rdata
 reg_we          +------------------------------------------------------------+
```

`pll_core` holds twelve phase buffers on the ring: eight drive the lanes, a ninth clocks the divider, and three dummies balance the ring's load. Every net between its blocks carries an estimated wire load of 0.1 fF/µm of route, and each phase output carries 80 fF of lane wiring and 10 fF of local wire inside the core.

## Pins

### pll_core

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref | in | 100 MHz reference, to both phase detectors |
| pd | in | power-down, high while `pll_ctrl` is in reset; stops the bias, the oscillator control and the phase buffers, whose outputs go low |
| band0 to band3 | in | ring band, 0 to 15, with the frequency rising with the band |
| sel0, sel1 | in | divide ratio 6, 7, 8, 8 for codes 0 to 3 |
| code0, code1 | in | pump scale 0.75, 1.0, 1.25, 1.5 for codes 0 to 3, to both pumps |
| en_c, en_f | in | coarse and fine pump enables |
| preset | in | holds vctrl at the `psel` level and the range detector in coarse mode |
| psel0, psel1 | in | preset level 1/3, 1/2 or 2/3 of VDD for codes 0 to 2 |
| acq4 | in | divided acquisition: the sequential detector's inputs divided by 4 and the range detector's thresholds a quarter of their normal ones |
| ph0 to ph7 | out | the eight phases, ph0 to ph3 from ring nodes p1 to p4 and ph4 to ph7 from n1 to n4 |
| fb4 | out | divider output divided by 4, to `pll_ctrl` |
| lc | out | range detector output, high in fine mode |
| vctrl | analog | the loop filter's control node |

`pll_ctrl` drives every control input of `pll_core`, and the core's estimate of its own routes includes 150 µm for `ref`, 200 µm for `fb4` to the logic and 100 to 150 µm for each control line.

### pll_ctrl

| Port | Direction | Function |
|---|---|---|
| clk | in | reference clock, 100 MHz, the same `ref` that feeds `pll_core` |
| rst_n | in | asynchronous reset, active low |
| fb4 | in | from `pll_core`, asynchronous, through two flip-flops |
| lc | in | from `pll_core`, asynchronous, through two flip-flops |
| reg_addr[2:0] | in | register address |
| reg_wdata[7:0] | in | write data |
| reg_we | in | write strobe, sampled on the rising clock edge |
| reg_rdata[7:0] | out | read data of `reg_addr`, combinational |
| band[3:0] | out | to band0 to band3 |
| div_sel[1:0] | out | to sel0, sel1 |
| cp_code[1:0] | out | to code0, code1 |
| en_c, en_f | out | to en_c, en_f |
| preset | out | to preset |
| psel[1:0] | out | to psel0, psel1 |
| acq4 | out | to acq4, follows control bit 7 while the pumps are off |
| pd | out | to pd, high only in reset and the cycle after it |
| lock | out | lock detected |
| cal_fail | out | band search failed |

Every output of `pll_ctrl` is a register output except `reg_rdata`. The logic is placed and routed on sky130_fd_sc_hd in the [Place and route of the control logic](flow.md) note, whose constraints give each input 2.0 ns after the reference edge at most and settle each output 2 ns ahead of the next edge.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | control | div_sel[1:0] (1:0), en_c (2), en_f (3), band_override (4), code_override (5), restart (6, reads 0), acq4 (7) | 0x0e |
| 1 | band | band[3:0] (3:0), cp_code[1:0] (5:4), used under the overrides | 0x00 |
| 2 | status, read only | lock (0), cal_fail (1), state[2:0] (4:2), the `acq4` output (5), bits 7:6 read 0 | 0x00 |
| 3 | gain, read only | c_hi − c_lo of the band the search ended on, saturated to 0 and 255 | 0x00 |
| 4 | result, read only | band[3:0] (3:0) that the last search ended on, cp_code[1:0] (5:4) that the last successful search set | 0x10 |

Addresses 5 to 7 read 0. After reset the control register selects divide by 8 (800 MHz) with both pumps enabled. To change the output frequency, write `div_sel`. A value that differs from the current one restarts the whole sequence from the 20 µs wait.

With band_override set, the next search takes the band register's band in place of its own search, and still counts the two gain windows for the range check and the pump code. With code_override set, `cp_code` follows the band register's code at once. The result register keeps the search's own choice under either override. The state field of the status register reads as follows:

| State | Name | Meaning |
|---|---|---|
| 0 | OFF | reset and the first cycle after it, `pd` high |
| 1 | SETTLE | 20 µs wait, `preset` high at half of VDD |
| 2 | SEARCH | successive approximation and nearer band |
| 3 | GAIN | the two gain windows, and the neighbour's two |
| 4 | ACQUIRE | pumps on, waiting for the first lock |
| 5 | LOCKED | `lock` high |
| 6 | REACQUIRE | lock lost, waiting up to 1000 cycles |
| 7 | FAILED | `cal_fail` high |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V ±5% (1.71 to 1.89 V) |
| Temperature | -40 to 125 °C |
| Reference | 100 MHz |
| Divide ratio N | 6, 7 or 8 |
| Output | 600, 700 or 800 MHz, eight phases 45° apart |
| Load on each phase | 80 fF of lane wiring and a sampler pin |
| Control window | vctrl from 0.5 to 1.3 V |

The IP is signed off at three corners and at two crossings of process and temperature:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 °C | typical |
| ss | slow | 1.71 V | 125 °C | high |
| ff | fast | 1.89 V | -40 °C | low |
| ss, cold | slow | 1.71 V | -40 °C | high |
| ff, hot | fast | 1.71 V | 125 °C | low |

The crossings hold only the oscillator's range. The ring core's own sign-off runs its ss and ff corners at -40 °C, where the slowest and the fastest band bind.

## Start-up and calibration

Reset is asynchronous and active low (`rst_n`). In reset `pd` and `preset` are high and both pumps are off. The sequence after reset runs by itself:

1. `pd` is released and `preset` holds vctrl at half of VDD for 2000 reference cycles (20 µs), while the bias and vctrl settle.
2. The band search runs with the pumps off and the divider at 8. It counts `fb4` in windows of 512 cycles, each opened 352 cycles after the band or `psel` last changed, against a target of T = 16·N. Four windows of successive approximation from band 0 and two of nearer band choose the band.
3. Two more windows count the chosen band with `psel` at 1/3 (c_lo) and 2/3 of VDD (c_hi). If T lies outside c_lo to c_hi, the neighbour band on the target's side is counted at both levels and taken if it holds T. A search takes 7 to 10 windows of 864 cycles, that is 60.5 to 86.4 µs.
4. The pump code is the one whose scale lies nearest s = 0.198·T/(c_hi − c_lo) in log. A scale below 0.75/1.15 or above 1.5·1.15 is never clamped, and the search fails instead.
5. `div_sel` takes the register's N, `preset` is released, and the pumps are enabled as `en_c` and `en_f` of the control register say. The loop acquires in coarse mode, with C1 near 2/3 of VDD where the last window left it, and the range detector hands it over to the fine pump.
6. `lock` is asserted when `lc` has been high for 64 cycles and a free-running window of 256 cycles counts 63 to 65 edges of `fb4`.

Lock is lost when a window counts fewer than 62 or more than 66 edges, or when `lc` has been low for 64 cycles. The loop then re-acquires without a search, and the sequence restarts from the 20 µs wait only if lock has not returned within 1000 cycles. If the first lock after a search has not come within 4000 cycles, the sequence restarts as well.

When no counted band holds the target, or the pump scale lies outside the code range, `cal_fail` is asserted and `lock` stays low. The pumps then stay off and `preset` holds half of VDD until you write the restart bit or reset the block. At the slow process, 1.71 V and -40 °C with low resistors and capacitors, the search raises `cal_fail` for 600 MHz, as the open items below give.

The gap of 352 cycles before each count covers five time constants of the preset ladder into the filter at the slow corner, where the ladder follows R1 to 17.36 kΩ for a drawn 15 kΩ. A shorter gap leaves vctrl short of the new level at the start of the window and counts one or two edges too many.

## Power

`pll_core` draws its power from one vdd. The loop bench measures it in lock at 800 MHz with the phase buffers on their lane loads, and the power row of the sign-off table below gives the figure of the named run. On the extracted ring of commit 98c688a it read 9.158 mW at tt, 8.682 mW at ss and 10.611 mW at ff (`signoff sim signoff/sukvane.toml loop --corner C -j 1`, every other block on its schematic), and the ring's four tails drew 1.613 mW at tt in the jitter estimate's run of commit d0354aa. Both runs come from the circuits before the ring tails were split and vco_ctrl's tuned V-to-I and replica were enlarged, and the present core draws more. The whole divided-mode loop of commit c16b009, on the present circuits (extracted ring, every other block on its schematic), drew 10.28 mW at tt in lock. Most of the power goes to the twelve phase buffers, whose first inverters rest at their thresholds and whose followers draw 40 µA each.

The control logic's power is reported apart. The routed `pll_ctrl` drew 2.12 mW at the fast and 1.46 mW at the slow timing corner with OpenSTA's default switching activity (flow bench, commit ac2c638).

With `pd` high the core drew 4.44 µA at tt and 4.68 µA at ss, but 145.9 µA at ff (powerdown deck on the extracted ring, commit 98c688a), measured with `preset` low. At the fast corner and -40 °C the dynamic nodes of the divider and the precharge PFD rest near mid-rail with their clocks still, and neither block has a power-down input yet. In reset `pll_ctrl` also holds `preset` high, the preset ladder then conducts, and the core draws more than 10 µA at every corner.

## Divided acquisition

Bit 7 of the control register (`acq4`) selects a divided acquisition. With `acq4` high the sequential detector compares every fourth reference edge with every fourth feedback edge, so its range grows to four reference periods and the coarse pump acts once every four cycles. The range detector then hands over at a quarter of its normal duty thresholds, which is the same time error. The precharge detector and the fine pump are not divided. In `pll_core` a divide-by-4 on the reference matches `fb4`, and both inputs of the sequential detector pass through one kit multiplexer each in either mode, so their paths match.

The `acq4` output of `pll_ctrl` follows the register bit while the pumps are off and holds while they run (ACQUIRE, LOCKED and REACQUIRE). A search therefore takes the bit as it stands when the pumps start, and every acquisition until the pumps next stop uses it, including the re-acquisition after a loss of lock. A write while the loop runs reads back at once, but takes effect and shows in bit 5 of the status register only at the next search. Write the restart bit with it to apply it at once. The mode never changes with the pumps on, because the phases of the two dividers are arbitrary at that moment and up to two reference periods would lie between the divided edges, which would throw a loop in fine mode back into acquisition.

The model bench prints the lock time in both modes at every lock point (`lock_time_us` and `lock_time_acq4_us`). Their figures reach the sign-off table with the first sign-off run that includes the mode.

## Lane loads

Each phase buffer drives 80 fF of lane wiring and a sampler's clock pin. `pll_core` carries the 80 fF and 10 fF of local wire on every phase output as one kit MIM capacitor, which the kit's model gives as about 94 fF at tt, and the phases bench loads its converters with the same capacitors.

The lane bench runs the extracted ring at the phases bench's 800 MHz point without mismatch, with the twelve phase buffers on a supply of their own, so that their current is read apart from the ring's. Each phase drives 360 µm of minimum-width met3, 80 fF and 60 Ω at tt in four pi sections of kit met3 resistors and MIM capacitors, into the clock pin of a StrongARM sampler with a NAND latch. These lines carry the 80 fF alone, without the core's local wire, so the edges on `pll_core`'s own outputs are slower than the bench's, and the fall at ss misses 200 ps there. The bench's rows hold the slowest 20 to 80% rise and fall at the sampler pins, the duty cycle there and the buffers' supply current, and their figures are in the sign-off table once a sign-off run includes the bench. Budget the buffers' supply current from the `lane_buffer_current` row, which covers the divider's clock buffer and the three dummies as well as the eight lanes.

## Plots

![Tuning curves, extracted ring at tt](plots/tuning_tt.png)

The sixteen bands over the 0.5 to 1.3 V window, from the vco bench at tt on the extracted ring of commit 98c688a (`signoff sim signoff/sukvane.toml vco --corner tt`), drawn by `scripts/plot_tuning.py`. The dashed lines mark 600 and 800 MHz.

![Lock transient, schematic transistor loop at tt](plots/lock_tt.png)

The whole transistor loop from preset at tt, from the loop bench of commit 9d51db9 with the earlier three-bit ring on its schematic, drawn by `scripts/plot_lock.py` (`make loop`). The plot shows vctrl and the C1 node, `lc`, and the offset of the feedback from the reference. It was not redrawn on the sixteen-band ring. The whole loop from preset on commit 4e3667f, on the schematic, locked with one hand-over 298 ns after preset was released.

![1 ns reference step, model against the schematic transistor loop at tt](plots/step_tt.png)

The response to a 1 ns reference step of the transistor loop and of the sampled model from the same lock point, from the same run as the lock plot, drawn by `scripts/plot_step.py`.

![Output phase noise by source at tt (estimate)](plots/phase_noise_tt.png)

The output phase noise at 800 MHz by source, an estimate from the ring's impulse sensitivity and the kit models' noise through `.noise`, shaped by the fine-mode loop. It comes from the model bench at tt on commit d0354aa, on the extracted ring with every other block on its schematic, drawn by `scripts/plot_phase_noise.py` (`make phase-noise-plot`). The [Jitter budget](jitter-budget.md) note gives its sources and what it leaves out.

![Ring core layout](plots/ring_core_layout.png)

The drawn ring core, 49.35 x 75.42 µm, drawn from the GDS by `scripts/plot_layout.py` (`make layout-plot`). The [Ring core layout](ring-core-layout.md) note gives its floorplan.

## Sign-off figures

The table holds every row that sign-off judges: the specification's rows, the project's own design rows and the ring core's own rows. Each figure is given at every corner the row is judged at. Where a bench prints several values at a corner, one for each lock point or mismatch sample, the table gives the least to the greatest. The view says whether the figure comes from the loop model, the schematic or the extracted ring layout. The second table lists every open item with its reason as it stands in sign-off's pending list, and each reason names the runs that gave its figures.

<!-- datasheet table: begin -->
<!-- datasheet table: end -->
