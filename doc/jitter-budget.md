# Jitter budget

The integrated jitter of the 800 MHz output from 10 kHz to 50 MHz is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench builds the output phase noise from simulated sensitivities and the kit models' device noise, source by source, and shapes each by the linearised fine-mode loop. Every phase noise and jitter figure in this note is such an estimate. The jitter of a noiseless transient is never taken as random jitter.

The model bench (`sukvane/benches/model.py`) prints the estimate at the N = 8 lock point that its own band search finds at the corner's temperature, which is the only 800 MHz lock point there. `jitter_ps` is the total, and `jitter_ring_ps`, `jitter_pump_ps`, `jitter_r1_ps`, `jitter_bias_ps`, `jitter_converter_ps`, `jitter_divider_ps` and `jitter_wander_ps` are the shares of the sources, each integrated alone. The bench also writes `phase_noise_<corner>.csv` with each source's output phase noise in dBc/Hz, which `scripts/plot_phase_noise.py` plots (`make phase-noise-plot`). The lock points after the temperature moves are not estimated, because each would need its own kicked transient at that temperature.

## Sources

| Source | How it is simulated | Loop shaping |
|---|---|---|
| Ring | impulse sensitivity from one kicked transient of the oscillator deck, and the kit models' noise current into a ring node at 16 points of the cycle from `.noise` | high pass, 1/(1+L) |
| Fine pump | `.noise` of `cp_fine` with its own `bias_gen`, output held at the lock vctrl, once with up on and once idle, weighted by the share of each period that the pump is on against its bleed | low pass, L/(1+L) |
| R1 | thermal noise of the filter's measured R1 onto vctrl through C1 and C2 | high pass |
| Bias | the ring's frequency gain to each of its bias nodes from one stepped transient of the oscillator deck, and `.noise` of the oscillator deck at its operating point with the gains' weighted sum of those nodes as the output | high pass, 1/(1+L) |

The loop is the sampled third-order loop of `model/linear.py` with the fine pump's current at the search's code and the band's local Kvco at the lock vctrl. L is its open-loop gain from phase error to feedback delay. Three more terms are added in quadrature:

| Source | How it is simulated | Loop shaping |
|---|---|---|
| Lane converter | kicked transient and frozen `.noise` copies of `phase_buf` on the ring (`doc/edge-noise.md`) | none, it follows the loop |
| Divider and its clock converter | kicked copies of div678 at N = 8 and the ninth converter's noise (`doc/edge-noise.md`) | low pass, L/(1+L) |
| Dead-zone wander | sampled runs of the fine loop in lock driven by the sources above (`doc/dead-zone-wander.md`) | the sampled loop itself |

The detectors' own edge noise is not counted in `jitter_ps`, and the bench says so in its output.

### Ring

A current pulse of 0.25 fC (8 ps wide) is put into ring node p1 twenty times, 3 + 1/21 cycles apart, so that the kicks fall across a little over one cycle. A twenty-first kick of twice the charge checks that the shift grows with the charge. Each kick's lasting phase shift comes from the zero crossings of p1 minus n1 before the kick and from one cycle after it, fitted with one half period, an offset on each side and an offset of the falling crossings. The transient uses trap with 200 steps a cycle. The shift per unit charge is Γ(x)/q_max, so the phase noise needs no q_max. The bench prints Γ with q_max taken as the node's capacitance (from each kick's voltage step) times half its swing.

The noise current into p1 is read at 16 points of the cycle from a deck that holds one copy of the ring's first stage at each point's node voltages, with p1 held by a source whose current is the noise. The white level is read at the carrier, and the rest at each offset is the low-frequency part. The phase noise of the eight nodes is then

    S_phi(f) = 8 [ mean_x(G(x)^2 S_w(x)) + mean_x(G(x) sqrt(S_fl(x, f)))^2 ] / (2 pi f)^2

with G = Γ/q_max, after Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators". L(f) is half of S_phi. The nodes are taken as independent, which counts the tail's noise once in each of the two nodes it feeds. The band switches' noise is not counted.

### Loop sources

The fine pump's current noise i (A²/Hz) stands for an edge error of i/(I_cp f_ref), so its timing PSD is S_i/(I_cp f_ref)², and the output phase PSD is (2π f_out)² times that, shaped by |L/(1+L)|². In lock the fine pump is on only to replace its bleed, for bleed/I_up of each period, and the pump's noise is weighted by that share against its idle noise. The bleed is 76 pA or less at every corner, so the idle noise sets this source.

R1's noise 4kT·R1 reaches vctrl through C1/(C1 + C2 + j2πf R1 C1 C2) with the pump's output open. It becomes free-running phase noise through Kvco²/f², and the loop shapes it by |1/(1+L)|².

### Bias chain

The ring's bias nodes are those of vbf, vbn and vbp that are ports of `ring_core`, read from the subcircuit in `circuits/ring_core.spice`. A ring whose tails are split into a fixed tail on a filtered vbf and a tuned tail on vbn is therefore covered without a change. The stage deck of the ring source reads the first stage's tails from the same subcircuit (`Xtail1`, or `Xtailf1` and `Xtailt1`) and holds every bias node at its mean from the kicked transient.

The ring's frequency gain to each bias node is measured at the lock point (band, vctrl and the corner's temperature) in one transient of the oscillator deck with vctrl held by a source. Each bias net between vco_ctrl and the ring passes through a series voltage source, and the sources raise the ring's side by 5 mV one node after the other. The frequency is read from the rising zero crossings of p1 minus n1, over the whole periods in a window of 10 periods before each step and another after 5 periods of settling. Each change is taken against the mean of the baselines before and after its step, which removes a linear drift, and is divided by the node's own measured change over the same periods. The transient uses trap at 50 steps a cycle. The bench fails when a window holds fewer than 7 whole periods, when a node moves more than 20% off its step, when a written file or column is missing, or when a gain has the wrong sign (vbf and vbn must raise the frequency, and vbp must lower it).

The bias noise comes from one `.noise` run of the oscillator deck with vctrl held by a source and the ring at its balanced operating point, which loads the bias nodes as the running ring does on average. Its output is a B source

    v = s_f v(vbf) + s_n v(vbn) + s_p v(vbp)

over the ring's bias nets, with the measured gains in Hz/V, so its volts stand for hertz and the correlation between the nodes is kept. The output PSD S_f (Hz²/Hz) gives the free-running phase PSD S_f/f², and the loop shapes it by |1/(1+L)|².

The same run writes its device table (`wrdata bias_devices.txt all` after `setplot` of the spectrum plot). ngspice keeps each device's spectrum only when the analysis asks for a noise summary, so the bias deck asks for one at every point. The columns of one kit device are joined, for example a kit resistor's `x0.rbody` and `x0.rhead`. The devices' power must add up to the output's within 3% at every frequency of the sweep, or the bench fails. The bench prints each node's gain (`sensitivity vbn: 2.08e9 Hz/V`) and each device's share of the power at 1 MHz, largest first, until the shares cover 99% (`bias share at 1 MHz: xctrl.xndiode 70.7%`).

## Results

The figures below come from `signoff sim signoff/sukvane.toml model --corner C -j 1 --out build/model_C` with `SUKVANE_JOBS=2`, run at tt, ss and ff on commit 709a481 on an otherwise idle machine, with the extracted ring and every other block on its schematic. Every figure is an estimate from simulated sensitivities and the kit models' device noise.

| Corner | Lock point at N = 8 | Fine bandwidth (MHz) | Ring (ps) | Fine pump (ps) | R1 (ps) | Bias (ps) | Converter (ps) | Divider (ps) | Wander (ps) | `jitter_ps` |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | band 12, code 01, 0.823 V | 2.709 | 4.881 | 0.039 | 0.815 | 5.344 | 0.248 | 0.124 | 0.000 | 7.289 |
| ss, 1.71 V, 125 °C | band 15, code 10, 0.815 V | 2.638 | 5.607 | 0.045 | 0.922 | 5.749 | 0.321 | 0.155 | 0.000 | 8.092 |
| ff, 1.89 V, -40 °C | band 7, code 01, 0.912 V | 2.995 | 4.082 | 0.033 | 0.647 | 4.491 | 0.131 | 0.062 | 0.000 | 6.105 |

The jitter row (at most 12 ps) is met at every corner, and so is its stretch row (at most 9 ps), the worst 8.09 ps at ss. The pump, PFD and divider lines of the plan are far above what the estimate finds, and the ring and the bias now share the total about equally. The fine path's dead zone reads 0 ps at every corner, so the sampled runs with and without it give the same jitter and the wander term is zero. The sampled loop without dead zone came within 0.6% of the linearised loop's figure at every corner (7.323 against 7.285 ps at tt), which checks the shaping. The clean-clone CI run prints the same figures again.

### Bias into the ring

The fixed share of each ring tail now comes from `vbf` through a 1.1 MΩ xhigh_po resistor and an 18/18 MOS capacitor (a pole near 54 kHz), and the tuned share from `vbn`, whose diode has 32 times the area of the single tail's diode. The ring's measured gain to each node and the bias frequency noise at 1 MHz are:

| Corner | vbf (Hz/V) | vbn (Hz/V) | vbp (Hz/V) | Bias noise at 1 MHz (Hz/√Hz) |
|---|---|---|---|---|
| tt | 1.07e9 | 1.08e9 | -7.04e8 | 29.5 |
| ss | 7.42e8 | 8.21e8 | -6.64e8 | 29.7 |
| ff | 1.36e9 | 1.36e9 | -6.55e8 | 27.9 |

With the single tail the same source gave 167.2 Hz/√Hz at tt, so the split tail, the filtered fixed share and the larger tuned devices bought about 5.7 times in amplitude. The devices with 1% or more of the bias frequency noise power at 1 MHz are:

| Device in vco_ctrl | tt | ss | ff |
|---|---|---|---|
| `xndiode`, the tuned vbn diode | 29.8% | 26.7% | 37.0% |
| `xrtailf`, the replica's fixed tail | 29.5% | 23.9% | 27.1% |
| `xsum`, the tuned mirror's input | 9.4% | 11.3% | 9.1% |
| `xrtailt`, the replica's tuned tail | 6.9% | 8.0% | 6.5% |
| `xafb` and `xain`, the replica amplifier's pair | 10.3% | 14.8% | 6.9% |
| `xout`, the tuned mirror's output | 3.6% | 4.4% | 3.6% |
| `xfdiode`, the fixed share's diode ahead of its filter | 1.7% | 0.9% | 2.8% |
| `xrbias` and `xrdiode` | 2.7% | 2.8% | 2.2% |
| `xaout` and `xaload` | 2.1% | 3.2% | 1.4% |

The replica's fixed tail now carries about as much as the vbn diode, because its noise moves vbp, which no filter reaches. The next cut in the bias would therefore come from the replica's tails and the amplifier's pair, not from the vbn diode alone. The bias is at 4.5 to 5.7 ps, above the plan's 4 ps line, and the total still meets both rows.

### Ring figures

| Corner | Γ_rms | Γ_dc | q_max (fC) | Doubled kick's error | Ring power (mW) | L(1 MHz), free running (dBc/Hz) | Figure of merit (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.196 | -0.0023 | 21.30 | 2.4% | 1.571 | -95.1 | 151.2 |
| ss | 0.211 | -0.0038 | 19.76 | 0.3% | 1.242 | -94.3 | 151.4 |
| ff | 0.198 | -0.0048 | 26.14 | 3.6% | 2.131 | -95.9 | 150.7 |

The doubled kick's error is the distance of its shift per charge from the single kicks' at its phase, as a fraction of their largest, and the bench fails above 15%. The ring power is the four tails' current at vdd, from the stage deck's operating points.

### Figure of merit

The figure of merit is FOM = -L(Δf) + 20 log(f0/Δf) - 10 log(P/1 mW). CMOS ring oscillators typically reach about 160 dB, a few dB short of the lower limit on a ring's phase noise that Hajimiri, Limotyrakis and Lee derive in "Jitter and Phase Noise in Ring Oscillators" (IEEE Journal of Solid-State Circuits, 1999), in their section on the phase noise of ring oscillators. At the ring's own power, 160 dB would give -103.9 dBc/Hz at 1 MHz at tt (-102.9 at ss and -105.2 at ff). The estimate is about 9 dB worse at every corner. That paper also finds a differential ring noisier than a single-ended one at equal power, and the estimate counts each tail's noise in both nodes of its stage. The paper's text was not at hand when this was written, so the 160 dB and the section are the common reading of it, not checked against its pages.

### Converters and divider

| Corner | Converter rise, per edge / integrated (fs) | Converter fall, per edge / integrated (fs) | Divider fb, per edge / integrated (fs) |
|---|---|---|---|
| tt | 551.1 / 248.3 | 447.5 / 184.5 | 123.9 / 131.9 |
| ss | 716.5 / 321.1 | 599.4 / 248.6 | 204.1 / 217.8 |
| ff | 283.9 / 131.0 | 213.0 / 82.7 | 84.9 / 89.6 |

These are the edges' own figures before loop shaping, from the same runs. The estimate's divider deck of commit 709a481 loads fb with `pfd_seq` directly, and the later decks load it through the divided mode's mux, as `pll_core` now does.

## Plot

![Output phase noise by source at tt (estimate)](plots/phase_noise_tt.png)

The plot comes from the tt run in the table (`python3 scripts/plot_phase_noise.py build/model_tt/spec/model/tt/phase_noise_tt.csv`).

## Cost

In those runs the estimate took 7.5, 7.6 and 7.7 processor-minutes at tt, ss and ff, of which the converter and divider edge noise took 2.6 to 2.9. The whole model bench took 35.4, 32.8 and 36.8 processor-minutes without shared runs, of which the block decks took 7.4 to 9.1 and the tuning of the preset levels and the chosen bands 16.1 to 19.9. That is far over the 8 processor-minutes a corner that the processor budget asks of the model bench without a run cache, so the budget stays open (`ci-processor-budget` in `signoff/pending`), and the clean-clone CI run prints the whole run's figure.

In CI, identical ngspice runs are still shared between benches (`sukvane/runcache.py`), and a run's key holds only the cells that its deck reaches. The kicked transient, the stepped transient, the stage deck and the bias deck reach no pump, so when the planted fault `fine_pump_base_copied` reruns the model bench at each corner, it takes them from the main run, provided its search picks the same band and vctrl.
