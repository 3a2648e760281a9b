# Sukvane

Sukvane is an eight-phase clock generator for the receive side of a SKY130 1.8 V
serial link. A 100 MHz reference is multiplied by 6, 7 or 8 in a charge-pump PLL,
and a four-stage differential ring gives eight phases 45° apart at 600, 700 or
800 MHz for the samplers of several lanes.

The loop has two phase detectors. A sequential two-flop PFD drives a strong
coarse pump during acquisition, and a dynamic precharge PFD drives a weak fine
pump, 2.5 times smaller, for tracking. A range detector low-pass filters the
sequential PFD's `upc|dnc` pulses and hands the loop filter to exactly one pump:
fine mode is entered below 20% duty and left above 35%. With `acq4` high the
sequential PFD compares the reference and feedback divided by 4, which widens its
range to four reference periods, and the range detector's thresholds drop to a
quarter, so the hand-over comes at the same time error, well inside the precharge
PFD's own range of one reference period. The pump current is a
VDD-ratio voltage across an xhigh_po resistor matched to the filter's R1, so the
loop gain does not follow the beta-multiplier bias over corners.

Every analog block is a hand-written ngspice subcircuit on the kit's devices in
`circuits/`, sized from gm/ID and inverter-delay tables that
`scripts/sizing_tables.py` builds from kit sweeps.

## Block diagram

```
                 +-----------+ upc,dnc  +-----------+ lcb  +-------------+
 ref ---+------->| pfd_seq   |--+------>| cp_coarse |<-----| range_det   |<- preset
        |   +--->|           |  +------------------------->| RC + cmp    |
        |   |    +-----------+          +-----------+      +------+------+
        |   |    +-----------+ upf,upfb | cp_fine   |<- lc,lcb ---+--> lc
        +---|--->| pfd_pre   |--------->|           |
            +--->|           | dnf,dnfb +-----+-----+   code[1:0] to both pumps
            |    +-----------+                | vctrl
            |                        +--------+--------+    +----------+
            |                        | loop_filter     |--->| vco_ctrl |--vbn,vbp--+
            |                        | R1 C1 C2 preset |    +----------+           |
            |                        +-----------------+                           v
            | fb   +---------+ clk +----------+  +-----------------------------------+
            +------| div678  |<----| phase_buf|<-| ring_core: 4 diff stages, band caps |
                   +----+----+     | (ninth)  |  +-----------------+-----------------+
                        | fb       +----------+                    | p1..p4, n1..n4
                   +----v----+                              +------v---------+
                   | div4    |--- fb4                       | phase_buf x8   |--> ph0..ph7
                   +---------+                              +----------------+   (80 fF each)
 bias_gen feeds every pump, the comparator, vco_ctrl and the converters.
 With acq4 high, muxes feed pfd_seq ref and fb through div4 (acq4 also to range_det).
```

`circuits/pll_core.spice` instantiates the blocks with twelve phase_buf (eight
lanes, a ninth for the divider and three dummies that balance the ring's load)
and an estimated wire capacitance on each net between blocks. The ring nodes
carry no estimate, because their wiring comes with the extracted ring. A second
div4 divides the reference for the divided mode, and its output carries the same
route and a kit inverter in place of the logic's pin that fb4 drives, so the two
divided edges see one load. The reference and feedback reach pfd_seq through one
kit mux each in both modes, and pfd_pre takes them undivided.

| Block | Ports | Function |
|---|---|---|
| bias_gen | vdd vss pd nbias pbias ncp pcp | beta multiplier with start-up; VDD-ratio pump reference |
| pfd_seq | vdd vss ref fb upc dnc | two kit reset flip-flops with a delayed reset |
| pfd_pre | vdd vss ref fb upf upfb dnf dnfb | dynamic precharge PFD with complementary outputs |
| pll_core | vdd vss pd ref band0 band1 band2 band3 sel0 sel1 code0 code1 en_c en_f preset psel0 psel1 acq4 ph0 ... ph7 fb4 lc vctrl | the blocks below; acq4 high feeds pfd_seq the reference and feedback divided by 4 through a second div4, the feedback's div4 and two kit muxes |
| range_det | vdd vss nbias preset acq4 upc dnc lc lcb | OR, RC low-pass, comparator with hysteresis; preset forces coarse; acq4 selects taps at a quarter of the thresholds and a second pole of about 30 ns |
| cp_coarse | vdd vss ncp pcp code0 code1 upc dnc lcb en vctrl | coarse pump, 2.5 times the fine one at every code |
| cp_fine | vdd vss ncp pcp code0 code1 upf upfb dnf dnfb lc lcb en vctrl | fine pump behind transmission gates, its pulses gated by lc and en |
| loop_filter | vdd vss vctrl preset psel0 psel1 | R1 with C1, C2 in shunt, preset to 1/3, 1/2 or 2/3 of VDD |
| vco_ctrl | vdd vss pd nbias vctrl vbn vbp | fixed control current referenced to the load's swing, a tuned share from vctrl with a second follower that lifts the gain above about 0.7 V, replica bias |
| ring_core | vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 ... p4 n4 | four delay cells, 4-bit MIM band capacitors (sixteen bands, band 15 the fastest) |
| phase_buf | vdd vss pd nbias inp inn out | native followers, AC coupling into self-biased inverters tied to each other, three-stage driver; no standing current and the output low with pd high |
| div678 | vdd vss clk sel0 sel1 out | TSPC divider by 6, 7 or 8 |
| div4 | vdd vss clk out | two static kit flops as toggle stages |

## Control logic and loop model

`rtl/pll_ctrl.sv` is the control logic, clocked by the reference and synthesised to sky130_fd_sc_hd. It releases power-down, waits 20 µs, searches the band by counting `fb4` in 512-cycle windows that open 352 cycles after each band or preset change (successive approximation, the nearer band, the gain at 1/3 and 2/3 of VDD, and the neighbour band on the target's side if the first band misses it), sets the pump code from the measured gain or raises `cal_fail`, and then watches lock. Bit 7 of its control register drives the `acq4` output, which divides both inputs of the sequential detector by 4 and sets the range detector's divided thresholds. The output follows the bit only while the pumps are off, so a write takes effect when the pumps next start after a search, and holds through lock and any re-acquisition after a loss of lock. `rtl/README.md` gives its ports, states and registers. `doc/flow.md` gives its place and route through the stock OpenROAD flow, with the slack, power and routing figures (`make flow`, and the `flow` bench).

`model/` is the sampled z-domain loop in Python, one step a reference cycle, with both detector modes, the sequential detector divided by 4 under `acq4`, the range detector's threshold and hysteresis in both, the dead zone, the filter's exact discrete update, the preset ladder's charge of C1 and each band's measured tuning curve. The `model` bench runs the block decks at its corner and tunes, at the three preset levels where band search counts, only the bands that the searches for 600, 700 and 800 MHz ask for, and the fastest band and the bands that a one-count error in any count would take (`sukvane/search_tuning.py`). It runs the logic's band search for N = 6, 7 and 8 on those, tunes the chosen bands across the whole window, fills the model's parameters, and prints the lock time, bandwidths and phase margin for every lock point, including those reached after the temperature moves to the other end of the range. At each lock point it prints the lock time in both acquisition modes (`lock_time_us` and `lock_time_acq4_us`) and their ratio. The `loop` bench compares the transistor loop's response to a 1 ns reference step with the model's from the same lock point. The `logic` bench runs `pll_ctrl` under Icarus with cocotb, with the model playing the analog loop from the parameter sets in `tests/cases/`, which name the model run that recorded them. A parameter set for `tests/cases/` is recorded with `make record-params CORNER=tt`.

## Results

The oscillator, loop, model, phases and power-down figures below come from the drawn ring core, extracted with its capacitance (`signoff/sukvane.toml` gives ring_core its layout), with every other block on its schematic, or from the loop model fed by such simulations. They come from `signoff sim signoff/sukvane.toml BENCH --corner C -j 1` runs of commit 98c688a, one bench and corner at a time, with the phases deck over 30 mismatch samples at tt, and the clean-clone CI run of commit b6cd5e4, whose circuits are those of 98c688a, printed every one of them again to the last digit. The logic and converter figures do not reach the ring, and they come from the clean-clone CI run of commit e5d9c08 (`.ci/run`), on the schematic.

| Row | Limit | tt | ss | ff | Run, view |
|---|---|---|---|---|---|
| Lowest band frequency in the window (MHz) | at most 600 | 361.0 | 273.7 | 501.8 | vco bench, extracted ring |
| Highest band frequency in the window (MHz) | at least 800 | 1154.8 | 914.6 | 1478.6 | vco bench, extracted ring |
| Least overlap of adjacent bands (%) | at least 15 | 68.5 | 60.0 | 71.5 | vco bench, extracted ring |
| Highest frequency, ss at -40 °C (MHz) | at least 800 | | 932.9 | | vco bench at the crossing, extracted ring |
| Lowest frequency, ff at 125 °C and 1.71 V (MHz) | at most 600 | | | 459.6 | vco bench at the crossing, extracted ring |
| Hold margin over -40 to 125 °C (mV) | at least 0 (design 40) | 85 | 127 | 60 | vco bench at the corner's supply and 1.71 V, extracted ring |
| Search margin, worst of 600, 700 and 800 MHz and the bands a one-count error takes (%) | at least 2 (design) | 7.56 | 4.92 | 10.52 | vco bench, extracted ring |
| Least Kvco/f over the window (1/V) | at least 0.22 (design) | 0.228 | 0.181 | 0.233 | vco bench, extracted ring |
| Lock on transistors with a hand-over | 1 | 1 | 1 | 1 | loop bench: settling run, then the transistor run started in lock, extracted ring |
| Static phase error in lock (ps) | at most 200 | 9.2 | 22.3 | 9.5 | loop bench, the last five cycles before the step, extracted ring |
| Drift over those five cycles (ps) | under 2 for the figure to stand | 0.10 | 0.73 | 0.92 | loop bench, extracted ring |
| Power at 800 MHz, buffers on their loads (mW) | at most 12 | 9.158 | 8.682 | 10.611 | loop bench on commit 98c688a, before the ring tails were split, transistor run started in lock, over its plain cycles, extracted ring. The present core draws more (10.28 mW at tt in the divided-mode loop below) |
| Reference spur at tt (dBc) | at most -35 (stretch) | -103.97 | | | loop bench, the plain run's ph0 over its last 20 reference periods, extracted ring |
| Model agreement on a 1 ns step (%) | at most 20 | 7.06 | 6.89 | 5.74 | loop bench, model against the transistor loop with the extracted ring |
| Lock time after band search (µs) | at most 3 | 1.17 to 1.52 | 1.70 to 2.08 | 0.94 to 1.61 | model, fed by the extracted ring's curves |
| Fine bandwidth (MHz) | 1.6 to 4 | 2.093 to 3.005 | 2.008 to 2.858 | 1.615 to 2.887 | model, fed by the extracted ring's curves |
| Fine phase margin (°) | at least 55 | 66.11 to 67.46 | 67.27 to 67.55 | 58.75 to 66.20 | model, fed by the extracted ring's curves |
| Coarse bandwidth (MHz) | at most 10 | 4.577 to 6.806 | 4.794 to 6.758 | 3.162 to 6.439 | model, fed by the extracted ring's curves |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | logic bench, Icarus, against the model's sixteen-band tt, ss and ff parameter sets |
| Logic setup slack, hold slack (ns), routing violations | at least 0, at least 0, 0 | 0.38, 0.11, 0 | | | flow bench on commit ac2c638, its own slow and fast corners with a 5% derate (`doc/flow.md`) |
| Largest spacing error at 800 MHz, 30 samples (ps) | at most 10 | 25.12 | | | phases bench, extracted ring and schematic converters |
| Ring's own spacing share, rms of eight spacings a sample, 30 samples (ps) | at most 1.2 (design) | 0.98 to 3.64 | | | phases bench, extracted ring |
| Duty cycle of the eight phases, 30 samples (%) | 47 to 53 | 48.37 to 51.41 | | | phases bench, extracted ring and schematic converters |
| Converter edge spread, rise / fall (ps sigma) | at most 1 | 6.00 / 5.28 | | | converter deck, schematic |
| Converter duty error without mismatch (%) | -1 to 1 | +0.60 | +0.85 | +0.74 | converter deck, schematic |
| Slowest 20 to 80% rise / fall at the sampler pins (ps) | at most 200 / 200 | 128.02 / 114.08 | 173.57 / 185.99 | 91.83 / 75.32 | lane bench on commit 93eeb81, extracted ring and schematic buffers, on 80 fF of lane wiring without the core's 10 fF of local wire. On `pll_core`'s own outputs, whose lane capacitors give about 94 fF at tt, the edges are slower, and the fall at ss misses 200 ps |
| Duty cycle at the sampler pins, without mismatch (%) | 47 to 53 | 49.82 to 49.88 | 49.83 to 50.01 | 50.34 to 50.37 | lane bench on commit 93eeb81, extracted ring and schematic buffers |
| Phase buffers' supply current (mA) | at most 4.5 | 3.531 | 3.747 | 3.684 | lane bench on commit 93eeb81, extracted ring and schematic buffers |
| Phase buffers' power (mW) | none | 6.355 | 6.408 | 6.963 | lane bench on commit 93eeb81, extracted ring and schematic buffers |
| Delay spread from the ring's crossing to the sampler pin, rise / fall (ps) | none | 1.40 / 0.70 | 2.68 / 0.85 | 1.26 / 0.70 | lane bench on commit 93eeb81, extracted ring and schematic buffers |
| Largest spacing error at the sampler pins, without mismatch (ps) | none | 0.89 | 2.09 | 0.42 | lane bench on commit 93eeb81, extracted ring and schematic buffers |
| Core current with pd high (µA) | at most 10 (design) | 4.44 | 4.68 | 145.9 | powerdown deck with `preset` low, extracted ring. In reset `pll_ctrl` also holds `preset` high, the preset ladder then conducts, and the core draws more than 10 µA at every corner |
| Integrated jitter, 10 kHz to 50 MHz at 800 MHz, estimate (ps) | at most 12 (9 stretch) | 7.289 | 8.092 | 6.105 | model bench on commit 709a481, ISF, kicked edges and .noise estimate at the N = 8 lock point, extracted ring (`doc/jitter-budget.md`) |

At every corner the settling run with the fitted behavioural oscillator ended once its offset moved less than 0.5 ps over five cycles, and the transistor run started in lock from it gave 30 plain cycles before its step, at the vctrl where the start-up passes (their band plates charged as the pass before ended) put the transistor oscillator within 20 ppm of 800 MHz. The whole transistor loop from preset at tt, which `make loop` runs, took 3593 s of wall time for its 2.3 µs on commit 4e3667f (`signoff sim` loop at tt with the whole scheme, schematic). It locked with one hand-over 298 ns after preset was released, and gave 8.775 mW, a static error of 10.4 ps with a drift of -0.24 ps, and a step error of 5.78% against the model. It was not rerun on the extracted ring. The model figures cover N = 6, 7 and 8 at the corner's temperature and after it moves to the other end of -40 to 125 °C. The logic bench passed all 20 cases against the sixteen-band parameter sets. The four divided-mode cases added later are described in `rtl/README.md`. The hold and search margins meet their design targets at every corner, and the least Kvco/f over the window misses its 0.22 /V at ss (0.181 /V, against 0.214 /V on the schematic ring with its smaller tails) and stays open in `signoff/pending` with its analysis. The fine bandwidth at ff comes within 1% of its 1.6 MHz floor at one lock point. The drawn ring's larger tails add about 0.4 mW at tt. Most of the power goes to the present converters, whose first inverters rest at their thresholds and whose followers draw 40 µA each.

The reference spur comes from `signoff sim signoff/sukvane.toml loop --corner tt -j 1` with `SUKVANE_JOBS=1` on commit 78db9fc, on the extracted ring with every other block on its schematic. The sidebands of ph0 read -103.97 dBc at 700 MHz and -104.00 dBc at 900 MHz, so the stretch row is met by 69 dB. The same record held a vctrl line of 6.08 µV peak at 100 MHz, which through the band curve's 275.5 MHz/V at the lock point predicts -101.54 dBc as narrow-band FM, 2.4 dB above the measured figure. The ripple is a train of short pulses, whose first five harmonics lie between 3.2 and 6.1 µV. `scripts/spur_floor.py` read the run's ph0 again over its last 10, 15, 20, 25 and 29 reference periods. The worse sideband read -106.00, -105.86, -103.97, -99.93 and -103.96 dBc, and the median of the bins between the reference harmonics from 400 to 1200 MHz rose from -120.1 to -93.0 dBc as the record reached back into the first plain cycles. The bench's 20-period figure lies 4.6 dB above that floor and may read the spur about 2 dB high. The bench prints the spur at every corner, but only the tt run was made. Saving ph0 leaves the plain run's 15144 time points as they were, and its deck took 235 s of processor time with ph0 against 251 s without, run one after the other from that run's folder. The whole bench took 28.8 processor-minutes at tt on a machine shared with other simulations, against 23.0 for the loop at tt in the clean-clone CI run of commit 4169730 on the schematic ring.

The divided acquisition mode was run once as a whole transistor loop at tt with `make loop-acq4` (`signoff sim signoff/sukvane.toml lock_acq4 --corner tt -j 1`, with `SUKVANE_JOBS=1` and two ngspice slots) on commit c16b009, on the extracted ring with every other block on its schematic. Band search took band 12 and pump code 01, and the loop started from the 0.9 V preset with the divided reference 26.22 ns (2.62 reference periods) behind the divided feedback. The sequential detector read this as the reference 13.8 ns ahead, so it pulled the divided error through zero within 180 ns of release and overshot to 5.9 ns the other way about 450 ns after release, since the divided coarse loop has a quarter of the normal gain. Fine mode was entered once, 1156 ns after release, with the divided error then under 0.3 ns, and never left. The loop locked 1367 ns after release (offset within 50 ps of its final value), at 800.03 MHz with a final offset of 29.3 ps and a spread of 7.9 ps over the last 300 ns before the run ended at 2.0 µs. C1 still moved as a 37.6 ps pump offset would move it (limit 10 ps), so the bench gave no static error. The power over that window read 10.28 mW, above the power row's 9.158 mW, which comes from commit 98c688a. The difference comes from the circuits changed after that commit, the split ring tails and vco_ctrl's larger tuned V-to-I and replica, and not from the divided mode. In 30 ns runs of the same deck held at the 0.9 V preset (uncommitted trial scripts, tt, extracted ring), the core drew 10.645 mW on commit f21ccd7, 10.656 mW on commit c16b009 with acq4 low and 10.611 mW with it high. The run took 4879 s of ngspice wall time and the bench 107.3 processor-minutes. It was not run at ss or ff, nor in the normal mode on the same commit. The powerdown deck read 4.529 µA at tt on commit c16b009 against 4.528 µA on commit f21ccd7, before the divided mode (extracted ring).

The mismatch samples of the phases and converter decks (30 of each) run at tt. The converter's duty error without mismatch is judged at every corner. Each converter drives a native follower from each ring node, AC-couples it into an inverter that a high_po resistor biases at its own threshold, ties the two sides with weak cross-coupled inverters and drives the lane through three stages, so that neither its duty cycle nor its decision point rests on a pair's match. Its duty error without mismatch and the phases' duty cycles under mismatch now meet their rows at every corner. Its edges still spread by 6.0 ps rising and 5.3 ps falling (sigma at tt) against the 1 ps budget, and the largest spacing error, 25.1 ps at tt on the extracted ring, misses the 10 ps row: `doc/failures/converter-mismatch.md` gives the eight converters tried and the analysis that puts the row out of reach within the power row with this ring. The planted fault `converter_tie_gate`, a tie nfet with its gate on its own drain, moved the converter's duty error to -3.60, -2.03 and -4.37% at tt, ss and ff.

The phases bench runs the ring in the band that the logic's search takes for 800 MHz at each corner, at the vctrl that gives 800 MHz on that band's tuning curve (band 12 at 0.8120 V at tt, band 15 at 0.7478 V at ss, band 7 at 0.9192 V at ff, from the vco bench on the extracted ring of commit 98c688a). `scripts/phases_point.py` writes these into `benches/phases_point.spice` from the vco bench's curves (`make phases-point`), keyed by the corner's supply. Mismatch moves each sample's frequency by a few percent, which a locked loop would pull back, so the bench scales the spacings of each sample to an 800 MHz period. `make phases-tolerance` reran the first tt sample at reltol 1e-4 and 1e-5 and at 2 and 1 ps steps, on commit 00a9271, and the spacing error moved by at most 0.004 ps and the duty cycles by less than 0.001%, so the bench keeps reltol 1e-3 and a 5 ps step. The deck holds the converters in power-down through a kit buffer for the first 0.1 ns, so the divider's clock starts low from the converter itself and the deck needs no initial condition on it (with the clock converter resting at VDD some mismatch samples found no operating point, `doc/failures/converter-self-bias-operating-point.md`).

The lane bench (`benches/lane.sp`) runs the extracted ring at the phases bench's 800 MHz point without mismatch, with the twelve phase buffers on a supply source of their own, so that their current is read apart from the ring's. Each of the eight phases drives 360 µm of minimum-width met3, 80 fF and 60 Ω at tt in four pi sections of kit met3 resistors and MIM capacitors, into the clock pin of a StrongARM sampler with a NAND latch (`benches/lane_sampler.spice`), which draws 8.9 fC on each rising edge at tt. The figures are read at the sampler pins after 9 ns of a 16 ns run, once the buffers' AC-coupled inputs have settled. They come from `signoff sim signoff/sukvane.toml lane --corner C -j 1` at tt, ss and ff on commit 93eeb81, with the extracted ring and every other block on its schematic. The ring ran at 799.01, 784.74 and 804.24 MHz, and the spacing error is scaled to an 800 MHz period as in the phases bench. The buffers' current includes the divider's clock buffer and the three dummies. The deck's analysis took 1.26, 1.23 and 1.72 processor-minutes on a shared machine, which the bench prints as `cpu_min`. Every row is met, the fall at ss by the smallest margin (186.0 ps against 200 ps). The same runs of commit 3b349a5, whose deck and sampler differ in comments alone, repeated every figure to the last printed digit with the five rows judged, in 1.41, 1.60 and 1.67 processor-minutes of analysis.

The jitter is an estimate built from the ring's impulse sensitivity, the phase converters' and the divider's kicked edges and the kit models' noise through `.noise`, shaped by the fine-mode loop, with the dead-zone wander from sampled runs of the model, because ngspice has no periodic noise analysis. It meets the 12 ps row and the 9 ps stretch row at every corner. The ring and the bias into its tails set it about equally (4.9 and 5.3 ps at tt), since each tail is split into a fixed share on a filtered `vbf` and a tuned share on `vbn`. The detectors' own edge noise is not counted. `doc/jitter-budget.md` gives every source, the bias devices' shares and the ring's figure of merit against a published one.

The divided acquisition was compared in the model with `make record-params CORNER=C` (`signoff sim signoff/sukvane.toml model --corner C -j 1`) at tt, ss and ff on commit 35f802b, with the extracted ring's curves and every other block on its schematic. The figures cover the nine lock points of each corner. `lock_time_us` is the worst of eight first errors from -5 to +3.75 ns, and `lock_time_acq4_us` the worst of the same eight and eight more from -20 to +15 ns between the divided edges.

| Model figure | tt | ss | ff |
|---|---|---|---|
| Lock time, undivided (µs) | 1.18 to 1.45 | 1.42 to 2.07 | 0.96 to 1.43 |
| Lock time with acq4 (µs) | 1.22 to 1.92 | 1.58 to 1.77 | 1.42 to 2.11 |
| Ratio at each lock point | 0.92 to 1.52 | 0.76 to 1.25 | 1.43 to 1.80 |

"A Study on the Optimum Design of Charge Pump PLL with Dual Phase Frequency Detectors" (abstract and section 2.3) reports 7.0 µs without the divide-by-4 and 2.0 µs with it, a ratio of 0.29. This loop does not gain that, and at most lock points the divided mode is slower. In the paper the sequential detector's own delays at 181.82 MHz forced a hand-over threshold of half the supply, and the divider let that threshold drop. At 100 MHz the sequential detector already works, and at 20% it hands over inside the precharge detector's range, so the divider has nothing to recover. What remains is its cost. The coarse pump corrects once every four cycles, which is a quarter of the phase gain, and the dividers' arbitrary phases can put up to two periods between the divided edges that must be pulled in. From the one-period starts alone the divided mode locked in 0.99 to 1.21 µs at tt, a little faster than undivided, and the four-period starts set its worst. The model's range detector has a single pole, where the circuit adds a second pole of about 30 ns with `acq4`, so the model leaves more ripple on the divided pulses and hands over a few hundred ps of time error later than the circuit. The divided runs took 35 to 76 s of processor time a corner.

The band change from band 0 to band 7 of the three-bit ring read within 0.001% of the settled ring as the count window opened, at ss and ff and at -40 and 125 °C (`make band-change`, `doc/crossings.md`). The bench now changes from band 0 to band 15 and was not rerun on the sixteen-band ring.

The figures of the last sign-off run are in `build/signoff/sukvane/spec/table.md` after `make signoff`, and CI prints them. Everything that is not met, not run or not built is listed in `signoff/pending` with its reason, and `doc/crossings.md` gives the runs at the crossings of process and temperature.

| Block figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Kvco/f over VDD/3 to 2VDD/3, least and greatest band figure (1/V) | 0.246 to 0.421 | 0.212 to 0.404 | 0.233 to 0.424 | vco bench, extracted ring, commit 98c688a |
| Fine-path dead zone (ps) | 0 | 0 | 0 | pfd deck, schematic |
| Fine-path PFD gain (µA) | 22.4 | 16.86 | 28.32 | pfd deck, schematic |
| Fine pump up / down at code 01 (µA) | 19.38 / 19.44 | 15.94 / 16.00 | 24.12 / 24.21 | pump deck, schematic |
| Coarse to fine ratio over codes | 2.48 to 2.51 | 2.41 to 2.45 | 2.51 to 2.57 | pump deck, schematic |
| Pump current deviation over 0.5 to 1.3 V (%) | 4.62 | 8.73 | 3.57 | pump deck, schematic |
| Icp·R1 (V) | 0.294 | 0.277 | 0.311 | pump deck, schematic |
| Fine mode entered / left at duty (%) | 19.5 / 34.5 | 18.5 / 33.5 | 19.5 / 34.5 | range deck, schematic, commit d424953 |
| Fine mode entered / left at duty, divided mode (%) | 4.875 / 8.625 | 4.875 / 8.625 | 5.125 / 8.625 | range deck, schematic, commit d424953 |
| Divided mode ripple at the comparator at 9.75% duty / hysteresis (mV) | 6.24 / 67.44 | 3.61 / 64.03 | 11.33 / 70.79 | range deck, schematic, commit d424953 |
| Highest divider clock, every ratio (MHz) | 2183 | 1710 | 2653 | div deck, schematic |
| R1 (kΩ), C1 (pF), C2 (pF) | 15.13, 24.71, 0.982 | 17.36, 27.60, 1.104 | 12.86, 21.96, 0.866 | filter deck, schematic |

The block decks ran through `signoff sim signoff/sukvane.toml BENCH --corner C` on the blocks of commits b8b4a06 to 1165f94, and the tt pfd figures again on the gated fine pump of commit d2418c1. The range rows come from `signoff sim signoff/sukvane.toml range --corner C -j 1` on commit d424953, whose comparator was corrected for the divided thresholds (`doc/failures/range-comparator-divided-offset.md`). That moved the normal mode's figures at ss by one step of the deck from 19.5 / 34.5%, and the loop and model figures above were not rerun with it. The divider row comes from the bisecting div deck of commit 6a113f5, and `doc/deck-run-times.md` gives every deck's figures before and after the decks were shortened.

The tuning plot shows the sixteen bands of the vco bench at tt on the extracted ring of commit 98c688a (`signoff sim signoff/sukvane.toml vco --corner tt`), drawn by `scripts/plot_tuning.py`. The lock and step plots come from the loop bench at tt on commit 9d51db9, with the three-bit ring, drawn by `scripts/plot_lock.py` and `scripts/plot_step.py`, and were not redrawn, because `make loop` was not run on the sixteen-band ring.

![Lock transient, schematic transistor loop at tt](doc/plots/lock_tt.png)

![Tuning curves, extracted ring at tt](doc/plots/tuning_tt.png)

![1 ns reference step, model against the schematic transistor loop at tt](doc/plots/step_tt.png)

A later clean-clone CI run of commit 4169730, with the bias start-up through a native device, the shared runs, KLU in the tuning and phases decks, the loop bench's plain and step runs and the settling run's halts read as delays, repeated every vco, model, logic, converter and powerdown figure of the table within the last printed digit or by mismatch sampling alone (largest spacing error 27.63 ps, ring share 0.78 to 3.91 ps, duty cycles 48.86 to 51.54%, edge spreads 6.31 / 5.36 ps at tt). Its loop bench locked at every corner and gave a static error of 8.6 ps (drift 0.01 ps) at tt, 21.7 ps (drift -0.97 ps) at ss and 9.5 ps (drift 1.21 ps) at ff, model errors of 5.67, 6.71 and 5.14%, and 8.775 mW at tt. The run took 1594 s and 166.0 processor-minutes on an eight-processor machine, the longest bench 1299 s (the loop at ff) and the model bench 6.1 to 7.6 processor-minutes a corner, and its three faults were caught. The same benches of commit 1780aeb had taken 3534 s and 372.3 processor-minutes on another machine of the same size, so the budget figures hold for the machine that printed them. That run's loop bench at ff had ended unlocked, because the settling run's own stop check read its edges to the nearest picosecond (`doc/failures/loop-settling-check.md`). A clean-clone CI run of commit 631e564, which adds the drawn ring core's own configuration (`signoff/ring_core.toml`), repeated every figure of the 4169730 run and the extracted ring's band figures, and took 1969 s and 186.9 processor-minutes (1.7 of them for the ring core's configuration), the longest bench 1573 s (the loop at ff), with both configurations ending SIGNOFF OPEN and every fault caught.

The clean-clone CI run of commit b6cd5e4 (`.ci/run`, empty HOME, eight processors) exited 0 after 2193 s. `signoff/ring_core.toml` ended SIGNOFF PASS and `signoff/sukvane.toml` SIGNOFF OPEN with only the rows of `signoff/pending` open, and all four planted faults were caught. Sign-off took 181.7 processor-minutes (180.4 for the main configuration and 1.3 for the ring core), and the longest bench 1960 s of wall time (the vco bench at tt, which waits for ngspice slots). Three other processes shared the machine for most of that run, so its wall times are longer than an idle machine's.

The clean-clone CI run of commit 12b63f2, which adds the control logic's flow, the reference spur and the jitter estimate, exited 0 after 1530 s on an otherwise idle machine. `signoff/ring_core.toml` ended SIGNOFF PASS and `signoff/sukvane.toml` SIGNOFF OPEN with only the rows of `signoff/pending` open, and all four planted faults were caught. It repeated every figure of the table above, the flow's slacks (0.38 and 0.11 ns, no routing violation), the reference spur (-103.97 dBc at tt) and the jitter estimate (27.96, 27.99 and 25.08 ps). Sign-off took 169.6 processor-minutes (168.2 for the main configuration and 1.4 for the ring core), the model bench with its jitter estimate 7.0 to 8.3 processor-minutes a corner, the flow bench 5.7, and the longest bench 1298 s of wall time (the model bench at ff).

## Getting started

You need ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `/opt/orfs/flow`, KLayout, the SKY130 PDK under `$PDK_ROOT` and the
sign-off tool `signoff`, which the project cannot run without. The Python
packages in `requirements.txt` are installed into `build/pydeps` by the first
make target that needs them.

Run the typical transistor loop, which leaves the lock transient in
`build/lock_tt.png`:

```
make loop
```

Run the tests of the measurement code, the model and the logic helpers:

```
make test
```

`make vco`, `make pfd`, `make pump`, `make range`, `make div`, `make filter`,
`make phases`, `make converter` and `make model` run one bench at `CORNER=tt` (or `ss`, `ff`), `make logic` runs the
logic bench, `make flow` places and routes the logic into `build/flow/` (`doc/flow.md`), and `make tables` rebuilds the sizing tables. `make plots` reruns
the typical loop and vco benches and copies the plots that
`scripts/plot_lock.py`, `scripts/plot_tuning.py` and `scripts/plot_step.py`
draw into `doc/plots/`. A bench runs up to three ngspice sweeps at once; set
`SUKVANE_JOBS` to change that.

`make gds` draws the ring core's layout into `build/gds/ring_core.gds`, which
`signoff/ring_core.toml` checks, and `make layout-plot` redraws
`doc/plots/ring_core_layout.png` from it (`doc/ring-core-layout.md`).

The datasheet (`doc/datasheet.md`) is the guide for integrating the IP, and `make datasheet`
fills its sign-off table from the finished runs of both configurations in `build/signoff/`
(set `COMMIT` to the commit they ran on).

Sweeps that no row reads are make targets of their own, and `doc/crossings.md`
gives their last figures:

| Target | What it runs |
|---|---|
| `make band-change` | a change from band 0 to band 15 at ss and ff, at -40 and 125 °C, read as the count window opens and 500 ns later |
| `make curve-check` | the stepped tuning sweep against one transient a point, at `CORNER` |
| `make hold-reltol` | the vco bench with every tuning deck at reltol 1e-4, at `CORNER` |
| `make crossings` | the model bench at slow and cold and at fast and hot, the div deck at slow and cold, the vco bench at both passive crossings, and the converter deck at both process and temperature crossings |
| `make phases-point` | the vco bench at tt, ss and ff, then the band and vctrl of the phases bench from its search |
| `make phases-tolerance` | the first tt sample of the phases bench again at tighter reltol and time steps |
| `make loop-acq4` | the whole transistor loop at `CORNER` with `acq4` high, from a divided reference 2.6 periods late |

## Sign-off

`signoff run signoff/sukvane.toml` runs every bench at the typical, slow and
fast corners and holds each figure to the specification's limits, which are
copied unchanged into `signoff/sukvane.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. While `signoff/pending` lists an open row, the
verdict is SIGNOFF OPEN, and that file gives each open row with its reason.
`.ci/run` runs the tests and the whole sign-off on every change.

### Ring core

`signoff/ring_core.toml` is the ring core's own configuration, of kind analog, and it
signs off the drawn ring. Its only cell is `ring_core`. The ring bench
(`sukvane/benches/ring_core.py`) builds the vco bench's oscillator deck around it, with
vctrl at VDD/2 through vco_ctrl and bias_gen and every ring node loaded by its
converters, and runs bands 0 and 15 for one 20 ns transient each at a 10 ps step. The
blocks around the ring are not cells of this configuration, because signoff would then
hold every row on their schematics as unmet. The bench includes their schematics itself.

Each band's frequency at VDD/2 is carried to the near end of the 0.5 to 1.3 V window at
0.22 /V, the least Kvco/f of the band plan. Band 0 must then reach 600 MHz or less and
band 15 800 MHz or more. Both extremes run at -40 °C, where the fast ring's slowest band
and the slow ring's fastest band bind.

The ring is drawn by `layout/ring_core.py` (`doc/ring-core-layout.md`), and the
configuration passes Magic's and the kit's KLayout DRC, netgen LVS and its planted layout
fault (`ring_switch_open`). The drawn ring with its split tails is 49.35 x 75.42 um (3721.7 um2, the
sign-off figure of the clean-clone CI run of commit f21ccd7), with stage
columns 17.6 um apart, and it puts 8.8 to 9.4 fF of wiring on every
ring node. The figures below come from `signoff sim signoff/ring_core.toml ring --corner C
-j 1` on commit 98c688a, on the extracted ring and, with `--schematic`, on the schematic,
which now carries no wire load on the ring nodes. They come from the drawing before the
tails were split and were not rerun on it. The clean-clone CI run of commit f21ccd7 read band 0
at VDD/2 at 393.6, 262.2 and 547.8 MHz and band 15 at 1115.0, 889.1 and 1425.2 MHz at tt, ss
and ff on the split-tail drawing (extracted).

| Corner | Band 0 at VDD/2, extracted / schematic (MHz) | Band 0 carried to 0.5 V, extracted (MHz) | Band 15 at VDD/2, extracted / schematic (MHz) | Band 15 carried to 1.3 V, extracted (MHz) |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 424.1 / 462.6 | 388.3 | 1044.6 / 1422.7 | 1140.7 |
| ss, 1.71 V, -40 °C, high R and C | 286.4 / 309.2 | 264.9 | 838.1 / 1169.1 | 924.3 |
| ff, 1.89 V, -40 °C, low R and C | 600.9 / 663.4 | 544.9 | 1350.7 / 1850.5 | 1460.4 |

Both rows are met at every corner on the extracted ring. The schematic alone misses
band0_reach at ff (601.6 MHz at 0.5 V), because the band plan is centred on the drawn
wiring. The ring was resized for it: tails of 16/0.5 in place of 12/0.5, loads of 3.5/0.35,
binary band capacitors of 4.7 to 37.8 fF with switches as wide as their capacitors are
large, and vco_ctrl's replica and diode scaled to match (`doc/failures/ring-recentre.md`).
Earlier drawings missed band15_reach at ss (`doc/failures/ring-layout-wiring.md`), and
their ring bench runs also carried a 4 fF wire estimate on top of the extracted wiring
(`doc/failures/ring-bench-wire-estimate.md`). `make ring` runs the bench at `CORNER`.

`signoff/sukvane.toml` gives ring_core its layout too, so every bench there that reaches
the ring (vco, loop, model, phases, powerdown, band_change, curve_check) simulates the
extracted netlist with schematic converters, and no bench places a wire estimate on a ring
node. The wiring from a ring port to its converters, outside the ring cell, is not in
these benches, because the converters and the top level are not drawn.

The loop bench uses the specification's two runs in place of one whole
transistor loop at every corner, because the whole loop takes over an hour at
tt. A settling run, whose oscillator and dividers are the behavioural stand-ins
of `benches/behavioural/` fitted to the tuning curve that the same bench
measures at that corner, starts from a 6 ns reference lag and runs until its
offset is still. Two runs on transistors alone then start in lock from the
settled state, side by side, after start-up passes whose band plates are first
charged on the oscillator alone. The plain run gives at least 30 plain cycles
for the static error and the power, and it saves ph0 (the converter output on
its load) for the reference spur. The spur is read from the spectrum of ph0 over
the plain run's last 20 reference periods under a Hann window, as the worse of
the two sidebands 100 MHz from the 800 MHz carrier. The same record gives the
vctrl line at 100 MHz, and the bench prints the spur that it predicts through
the band curve's gain at the lock point as narrow-band FM. The step run takes a 1 ns reference step
after 10 plain cycles, and its response is compared with the model. Every
other block of the settling run is on transistors, and each printed figure
names its run. The other behavioural stand-ins serve development only. `make
loop` runs the whole typical loop from preset on transistors, with its lock and
step plots, and stays out of CI.

The two oscillator range rows are also judged at their crossings (ss at -40 °C,
and ff at 125 °C and 1.71 V). There the vco bench tunes only bands 0 and 15,
the slowest and fastest, and measures no hold margin, because the hold of the
ss and ff corners already covers both temperature ends at 1.71 V.

In CI the benches' own ngspice runs share one slot for each processor
(`sukvane/slot.py`), because more simulations than processors at once stretch
each run's processor time, and the loop bench's runs take the first free slot.
Set `SUKVANE_SLOTS` and `SUKVANE_SLOT_DIR` to do the same by hand, and
`SUKVANE_JOBS` for the runs that one bench starts at once (3 by default).

CI also sets `SUKVANE_CACHE_DIR`, which lets a bench take the log and output
files of an earlier ngspice run that read exactly the same inputs
(`sukvane/runcache.py`). The key holds the deck with its output files named by
place, every included file that is not part of the kit, the subcircuits that
the deck reaches, the kit files by size and time, and the ngspice binary. The
block decks and band search that the loop and model benches both need then run
once a corner, and a planted fault reruns only the decks that reach the circuit
it changes. A bench that reuses a run says so in its log, and its `cpu_min`
counts only the runs it made itself. Decks that read other files, or write
files under names that are not plain, are always run.

Every command bench prints `cpu_min`, the processor time of the simulations it
started, and `.ci/run` prints them as a table with the processor time of the
whole sign-off run and its own wall time.
