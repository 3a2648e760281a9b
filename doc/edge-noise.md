# Converter and divider edge noise

The phase converters and the divider add their own noise to the edges they pass on. A converter latches at its operating point, so a `.noise` there does not stand for its edges. The estimate in `sukvane/edge_noise.py` is built instead as the ring's is in [the jitter budget](jitter-budget.md): the shift of an output edge per unit charge put into each internal node at instants around the edge, from kicked transients, combined with the noise current into each node at those instants, from `.noise` of frozen copies. Every figure in this note is an estimate from simulated sensitivities and the kit models' device noise.

`edge_noise.estimate(folder, includes, vdd, band, vctrl, carrier_hz, frequency, temp)` returns the edge-time PSDs of a lane converter's rising and falling output edges and of the divider's rising fb edge on the given offsets, and `edge_noise.report` prints the figures below. The lane converter's noise reaches the output unshaped. The divider's, and that of the ninth converter which clocks it, reach the output through the loop's low pass like the reference's noise. The model bench counts both in `jitter_ps` (`jitter_converter_ps` and `jitter_divider_ps`), with the noisier of the lane converter's two edges standing for the lane converter and for the ninth converter, and it runs the kicked transient on the ring's period from the ring's own kicked transient at the same lock point.

You can run the estimate at one lock point of the schematic with `scripts/edge_noise.py`, which takes the corner, the band, vctrl and the carrier, builds the corner's model lines as `scripts/vco_drift.py` does and prints the figures with `cpu_min`. With `--clock-check` it also runs the oscillator deck with the divider and its load on the ninth converter, and prints that converter's edges beside the kit clock's.

## Conventions

The PSDs are one-sided in s²/Hz, as the phase PSDs of `model/phase_noise.py` are: the variance of an edge's time is their integral from 0 to half the edge rate, and (2π f_out)² S_t is the output phase PSD in rad²/Hz. The per-edge rms jitter counts the white part alone, since the flicker part is a slow wander. The integrated jitter is taken from 10 kHz to 50 MHz, before any loop shaping.

For one node, with h(x, m) the shift of the m-th following edge of the same kind per unit charge put in at instant x, w(x) the time that each instant stands for, T the edge period and S_w and S_fl the white and low-frequency parts of the node's noise current,

    H(x, f) = sum_m h(x, m) exp(-j 2 pi f m T)
    S_white(f) = T sum_x w(x) S_w(x) |H(x, f)|^2
    S_flicker(f) = |sum_x w(x) sqrt(S_fl(x, f)) H(x, f)|^2

The white part folds noise from every frequency onto the edge rate, and the flicker part is a current slow against the edges. The nodes' noise is taken as independent, and the nodes' shares are summed.

## Converter

The oscillator deck of `vco_curve.oscillator_lines` is run at the lock point with the twelve converters on their 80 fF loads. Every converter sees the same ring waveform, one eighth of a cycle apart from stage to stage, so all twelve are kicked in one transient and each stands for the one that drives ph0. The kicked nodes are every internal node of `phase_buf` and its output, as the subcircuit's text lists them.

| Setting | Value |
|---|---|
| Kick | 0.5 fC in 10 ps, one a converter every 3 cycles |
| Instants | 6 a cycle for every node, placed by each converter's input phase |
| Linearity check | a 1 fC kick on ap, bp and fp at the instant of a single kick, which must agree within 15% of the node's largest shift |
| Start | 12 ns before the first kick |
| Time step | trap, 200 steps a cycle |
| Noise points | 8 a cycle, from the converter that drives ph0 in its last cycle before its own first kick |

Each edge's delay is read from the zero crossing of the converter's input to its output's VDD/2 crossing. A kick moves the next edge of each kind by a and the m-th one after it by b r^(m-1), because the coupling node (ap, an) keeps part of the charge through its 120 kΩ self-bias. The delays of each converter are fitted by least squares with a and b of every kick and a slowly drifting delay, a straight line between knots 5 ns apart, since every converter settles at its own rate after the start. The ratio r is the one that fits every converter best.

## Divider

div678 divides by 8 in a deck of its own, clocked through a kit `clkbuf_8` from a 100 ps pulse source, with the ninth converter's wire and the real load of fb as `pll_core` places it: both detectors, div4 and the feedback route. Only the rising edge of fb is estimated, since both detectors take that edge. The kit buffer stands for the ninth converter, whose edges the `--clock-check` option reads, and the two are compared under Results.

The kicked nodes are those of the output flop's last stage and driver (o3, s3 and fb). The rising edge of fb is s3, floating high while the clock is low, pulled down through o3 once the clock rises. The other flops and the output flop's input gate settle a whole clock phase before the edge. At commit 11e170e the estimate also kicked y3, the gate of the pull-down, and `edge_noise.divider_noise` at tt and 800 MHz found it with 0.04% of the edge's noise.

One copy settles through a whole count, and every node voltage is taken 0.7 of a clock period before the clock edge that ends a count. Each kick then gets its own copy started from that state with `.ic` and `uic`, beside a copy left alone, so a kick costs about one clock period instead of eight. The kicks fall at 0.35 and 0.04 of a clock period before the clock's VDD/2 crossing and at 0.2, 0.5 and 0.8 of the delay from it to fb. The first instant stands for the half period in which s3 floats, and the last ends at fb's crossing. A 1 fC kick on s3 checks the 0.5 fC kick's linearity.

## What is not counted

- The noise of the ring nodes, the bias lines and the supply, which reach the converters' inputs.
- The correlation between two nodes that one device feeds, such as the self-bias resistor between ap and bp.
- The divider nodes other than o3, s3 and fb.
- Shifts that change faster than the grid of instants. The signal-path nodes of the converter (bp, bn, fp, fn, cp, dp) shift an edge only within about 100 ps of their own transition, which six points a cycle (208 ps apart) sample at one point or miss, so their shares are good to about a factor of two.
- The ninth converter's own noise, which is taken to be the lane converter's. It drives only the divider clock's wire and pins instead of 80 fF, so its driver adds less.

## Results

The figures come from the schematic at tt, 1.8 V and 27 °C, at the schematic's N = 8 lock point (band 10, vctrl 0.686 V, measured ring period 1246.7 ps). They were made with `python3 scripts/edge_noise.py --corner tt --band 10 --vctrl 0.686 --clock-check --out build/edge_final2` at commit c6db701. They are estimates from simulated sensitivities and the kit models' device noise.

| Edge | Per-edge rms (fs) | Integrated, 10 kHz to 50 MHz (fs) | Largest node | Doubled kick's error |
|---|---|---|---|---|
| Lane converter, rising | 545.5 | 240.3 | bp, 42% | 5.1% |
| Lane converter, falling | 441.6 | 178.4 | bn, 26% | 5.1% |
| Divider fb, rising | 124.4 | 132.7 | s3, 66% | 1.1% |

A node's share is its part of the integrated jitter squared. The converter's tail ratio came out at 0.32 an edge, and its edge delays were fitted to 39 fs rms.

| Divider clock | 20 to 80% rise (ps) | 20 to 80% fall (ps) | fb after the clock (ps) |
|---|---|---|---|
| Kit `clkbuf_8` in the divider deck | 48.4 | 37.6 | 141.1 |
| Ninth converter in the oscillator deck | 48.8 | 41.9 | 141.9 | The same command with `--out build/edge_check` at commit b26e035, with eight instants a cycle and the divider clocked through `clkbuf_4` (83 and 58 ps edges), gave 498.3 and 222.1 fs for the converter's rising edge and 403.5 and 160.7 fs for its falling edge, so the grid of instants moves the converter's figures by about 10%. The divider then gave 136.2 and 147.0 fs.

All of these lie far below the bias chain's 27.5 ps at tt in the jitter budget's table.

## Cost

The estimate took 1.61 processor-minutes, which the script prints after its figures, on a machine whose load average stood near 7 on its 8 cores. By the times of its files, the kicked oscillator deck took about 53 s, the divider's two decks 40 s and the three `.noise` decks 7 s. The clock check, which the model bench need not run, took another 1.0 processor-minute (`cpu_min` 2.6 in all). The estimate therefore costs more than the specification's one processor-minute a corner on a loaded machine. Most of the divider's time goes to setting up the kit cells of its 17 copies. The constants at the head of `sukvane/edge_noise.py` set the counts: every instant a cycle of the converter adds about 8 s, and every divider instant about 5 s.
