# Jitter budget

The integrated jitter of the 800 MHz output from 10 kHz to 50 MHz is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench builds the output phase noise from simulated sensitivities and the kit models' device noise, source by source, and shapes each by the linearised fine-mode loop. Every phase noise and jitter figure in this note is such an estimate. The jitter of a noiseless transient is never taken as random jitter.

The model bench (`sukvane/benches/model.py`) prints the estimate at the N = 8 lock point that its own band search finds at the corner's temperature, which is the only 800 MHz lock point there. `jitter_ps` is the total, and `jitter_ring_ps`, `jitter_pump_ps`, `jitter_r1_ps` and `jitter_bias_ps` are the shares of the sources, each integrated alone. The bench also writes `phase_noise_<corner>.csv` with each source's output phase noise in dBc/Hz, which `scripts/plot_phase_noise.py` plots (`make phase-noise-plot`). The lock points after the temperature moves are not estimated, because each would need its own kicked transient at that temperature.

## Sources

| Source | How it is simulated | Loop shaping |
|---|---|---|
| Ring | impulse sensitivity from one kicked transient of the oscillator deck, and the kit models' noise current into a ring node at 16 points of the cycle from `.noise` | high pass, 1/(1+L) |
| Fine pump | `.noise` of `cp_fine` with its own `bias_gen`, output held at the lock vctrl, once with up on and once idle, weighted by the share of each period that the pump is on against its bleed | low pass, L/(1+L) |
| R1 | thermal noise of the filter's measured R1 onto vctrl through C1 and C2 | high pass |
| Bias | the ring's frequency gain to each of its bias nodes from one stepped transient of the oscillator deck, and `.noise` of the oscillator deck at its operating point with the gains' weighted sum of those nodes as the output | high pass, 1/(1+L) |

The loop is the sampled third-order loop of `model/linear.py` with the fine pump's current at the search's code and the band's local Kvco at the lock vctrl. L is its open-loop gain from phase error to feedback delay. The following are not counted:

- the phase converters' and the divider's edge noise. The converter's cross-coupled inverters latch it at its operating point, and a trial `.noise` of one converter at tt found its gain at 800 MHz there to be 0.23, so a `.noise` at its operating point can't stand for its edges.
- the detectors' edge noise.
- the wander inside the fine path's dead zone, which would need a sampled run of the loop with that noise.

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

The tt row was run with `signoff sim signoff/sukvane.toml model --corner tt -j 1 --out build/model_tt` and `SUKVANE_JOBS=1` at commit d0354aa, on the extracted ring with every other block from its schematic. Every figure below is an estimate.

| Corner | Lock point at N = 8 | Fine bandwidth (MHz) | Ring (ps) | Fine pump (ps) | R1 (ps) | Bias (ps) | `jitter_ps` | Commit |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | band 12, code 01, 0.812 V | 2.524 | 5.129 | 0.036 | 0.786 | 29.978 | 30.423 | d0354aa |
| Plan | | | 5 | 3 (pumps and detectors) | 2 | 2 (with divider and buffers) | 7.1 with 3 for dead-zone wander | |

The jitter row (at most 12 ps) and its stretch row (at most 9 ps) are missed. The ss and ff corners have not been run with the bias gains yet. With the earlier bias source, which took only the noise at vbn and referred it to vctrl, the same bench gave 27.478 ps of bias jitter at tt (commit 86497ec, which reproduces commit 0999112's figure), 27.373 ps at ss and 24.802 ps at ff (commits a655241 and 509dc2f), with `jitter_ps` of 27.963, 27.993 and 25.084. The fine bandwidths of those runs were 2.685 MHz at ss and 2.803 MHz at ff, and their lock points band 15, code 10, 0.746 V at ss and band 7, code 01, 0.919 V at ff.

### Bias chain at tt

| Node | Gain (Hz/V) |
|---|---|
| vbn | 2.08e9 |
| vbp | -5.96e8 |

The baselines of the stepped transient read 800.90 MHz, and both nodes moved by 5.00 mV at the ring. A one-off run of the same deck with 2.5 mV steps gave 2.085e9 and -5.94e8 Hz/V, so the gains are linear in the step to 0.3%. The bias frequency noise is 167.2 Hz/√Hz at 1 MHz. One-off `.noise` runs of the same deck with one gain set to zero gave 94.3 Hz/√Hz from vbn alone and 84.7 Hz/√Hz from vbp alone. The two are strongly correlated and add nearly in phase, because the noise that raises vbn lowers vbp, and both raise the frequency. The vbn part alone matches the earlier source, whose 45.3 nV/√Hz at vbn times 2.08e9 Hz/V is 94.2 Hz/√Hz.

| Device in vco_ctrl | Share of the bias frequency noise power at 1 MHz |
|---|---|
| `xndiode` | 70.7% |
| `xrtail` | 9.0% |
| `xsdiode` | 6.9% |
| `xout` | 3.3% |
| `xfcopy` | 3.2% |
| `xsum` | 3.2% |
| `xafb` | 1.0% |
| `xain` | 0.9% |
| `xssink` | 0.5% |
| `xsref` | 0.3% |
| `xrbias` | 0.3% |

The bias chain sets the total. The flicker noise of vco_ctrl's `Xndiode` (w 2.96, l 0.5), the diode that sets vbn, is most of it. The ring's tails mirror it 5.4 times in width, and vbn has no filter capacitor, so its noise reaches the ring's frequency unfiltered, directly through vbn and again through vbp. The ring alone comes near its 5 ps budget (5.13 ps at tt, and 5.78 ps at ss and 3.70 ps at ff from the earlier runs). The fine pump hardly adds noise, because in lock it is idle except to replace a bleed of at most 76 pA.

### Ring figures

The ring figures come from the tt run above and, for ss and ff, from the earlier runs, whose ring source was the same.

| Corner | Γ_rms | Γ_dc | q_max (fC) | Doubled kick's error | Ring power (mW) | L(1 MHz), free running (dBc/Hz) | Figure of merit (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.197 | -0.0027 | 20.86 | 3.6% | 1.613 | -94.8 | 150.8 |
| ss | 0.214 | -0.0009 | 18.55 | 1.0% | 1.197 | -93.9 | 151.2 |
| ff | 0.192 | -0.0056 | 26.27 | 1.4% | 2.243 | -97.2 | 151.7 |

The doubled kick's error is the distance of its shift per charge from the single kicks' at its phase, as a fraction of their largest, and the bench fails above 15%. The ring power is the four tails' current at vdd, from the stage deck's operating points. At tt the white noise alone gives -95.7 dBc/Hz at 1 MHz and -75.7 dBc/Hz at 100 kHz, against -94.8 and -71.8 dBc/Hz with flicker, so flicker sets the ring's noise only below about 1 MHz.

### Figure of merit

The figure of merit is FOM = -L(Δf) + 20 log(f0/Δf) - 10 log(P/1 mW). CMOS ring oscillators typically reach about 160 dB, a few dB short of the lower limit on a ring's phase noise that Hajimiri, Limotyrakis and Lee derive in "Jitter and Phase Noise in Ring Oscillators" (IEEE Journal of Solid-State Circuits, 1999), in their section on the phase noise of ring oscillators. At the ring's own power, 160 dB would give -104.0 dBc/Hz at 1 MHz at tt (-102.7 at ss and -105.4 at ff). The estimate is 9 dB worse at every corner. That paper also finds a differential ring noisier than a single-ended one at equal power, and the estimate counts each tail's noise in both nodes of its stage. The paper's text was not at hand when this was written, so the 160 dB and the section are the common reading of it, not checked against its pages.

## Plot

![Output phase noise by source at tt (estimate)](plots/phase_noise_tt.png)

The plot comes from the tt run in the table (`python3 scripts/plot_phase_noise.py build/model_tt/spec/model/tt/phase_noise_tt.csv`). The bias line lies under the dashed total.

## Cost

The estimate adds one kicked transient of about 92 ns, one stepped transient of about 100 ns with two bias nodes (about 137 ns with three) and four `.noise` decks to each model bench run. In the tt run it took 2.0 processor-minutes, and the bench's `cpu_min` was 10.9. The same bench at commit 86497ec with the earlier bias source, run just before on the same machine, took 1.6 processor-minutes for the estimate and 11.0 in all. Other runs shared the machine during both. The stepped transient took 0.63 processor-minutes when it was run alone. The `.noise` decks take a few seconds together, and the kicked transient takes most of the rest.

In CI, identical ngspice runs are shared between benches (`sukvane/runcache.py`), and a run's key holds only the cells that its deck reaches. The kicked transient, the stepped transient, the stage deck and the bias deck reach no pump, so when the planted fault `fine_pump_base_copied` reruns the model bench at each corner, it takes them from the main run, provided its search picks the same band and vctrl. Only the fine pump's `.noise` deck is run again.
