# Jitter budget

The integrated jitter of the 800 MHz output from 10 kHz to 50 MHz is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench builds the output phase noise from simulated sensitivities and the kit models' device noise, source by source, and shapes each by the linearised fine-mode loop. Every phase noise and jitter figure in this note is such an estimate. The jitter of a noiseless transient is never taken as random jitter.

The model bench (`sukvane/benches/model.py`) prints the estimate at the N = 8 lock point that its own band search finds at the corner's temperature, which is the only 800 MHz lock point there. `jitter_ps` is the total, and `jitter_ring_ps`, `jitter_pump_ps`, `jitter_r1_ps` and `jitter_bias_ps` are the shares of the sources, each integrated alone. The bench also writes `phase_noise_<corner>.csv` with each source's output phase noise in dBc/Hz, which `scripts/plot_phase_noise.py` plots (`make phase-noise-plot`). The lock points after the temperature moves are not estimated, because each would need its own kicked transient at that temperature.

## Sources

| Source | How it is simulated | Loop shaping |
|---|---|---|
| Ring | impulse sensitivity from one kicked transient of the oscillator deck, and the kit models' noise current into a ring node at 16 points of the cycle from `.noise` | high pass, 1/(1+L) |
| Fine pump | `.noise` of `cp_fine` with its own `bias_gen`, output held at the lock vctrl, once with up on and once idle, weighted by the share of each period that the pump is on against its bleed | low pass, L/(1+L) |
| R1 | thermal noise of the filter's measured R1 onto vctrl through C1 and C2 | high pass |
| Bias | `.noise` of the oscillator deck at its operating point, noise at vbn referred to vctrl through Kvco | high pass |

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

R1's noise 4kT·R1 reaches vctrl through C1/(C1 + C2 + j2πf R1 C1 C2) with the pump's output open. The bias chain is simulated with vctrl held by a source and the ring at its balanced operating point, which loads vbn as the running ring does. Its noise at vbn is referred to vctrl by the gain from vctrl to vbn. Both voltages become free-running phase noise through Kvco²/f², and the loop shapes them by |1/(1+L)|².

## Results

Each corner was run alone with `signoff sim signoff/sukvane.toml model --corner <corner> -j 1 --out build/model_jitter_<corner>` and `SUKVANE_JOBS=1`, on the extracted ring with every other block from its schematic. Every figure below is an estimate.

| Corner | Lock point at N = 8 | Fine bandwidth (MHz) | Ring (ps) | Fine pump (ps) | R1 (ps) | Bias (ps) | `jitter_ps` | Commit |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | band 12, code 01, 0.812 V | 2.524 | 5.129 | 0.036 | 0.786 | 27.478 | 27.963 | 0999112 |
| ss, 1.71 V, 125 °C | band 15, code 10, 0.746 V | 2.685 | 5.784 | 0.045 | 0.930 | 27.373 | 27.993 | a655241 |
| ff, 1.89 V, -40 °C | band 7, code 01, 0.919 V | 2.803 | 3.699 | 0.030 | 0.624 | 24.802 | 25.084 | 509dc2f |
| Plan | | | 5 | 3 (pumps and detectors) | 2 | 2 (with divider and buffers) | 7.1 with 3 for dead-zone wander | |

The jitter row (at most 12 ps) and its stretch row (at most 9 ps) are missed at every corner. The commits differ only in the plot, the Makefile and the wording of the doubled kick's line, so the three runs estimate with the same code.

The bias chain sets the total. The noise at vbn is 45.3 nV/√Hz at 1 MHz at tt (50.0 at ss and 40.7 at ff), while vbn moves only 0.079 V for each volt on vctrl (0.088 at ss and 0.072 at ff), so the noise stands for about 570 nV/√Hz on vctrl at every corner. A one-point `.noise` of the same deck at tt with every device's share showed that the flicker noise of vco_ctrl's `Xndiode` (w 2.96, l 0.5), the diode that sets vbn, is 39.4 nV/√Hz of the 45.3 nV/√Hz. The ring's tails mirror it 5.4 times in width, and vbn has no filter capacitor, so its noise reaches the ring's frequency unfiltered. The ring alone comes near its 5 ps budget (5.13 ps at tt, 5.78 ps at ss and 3.70 ps at ff). The fine pump hardly adds noise, because in lock it is idle except to replace a bleed of at most 76 pA.

### Ring figures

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

The plot comes from the tt run in the table (`python3 scripts/plot_phase_noise.py build/model_jitter_tt/spec/model/tt/phase_noise_tt.csv`). The bias line lies under the dashed total.

## Cost

The estimate adds one kicked transient of about 92 ns and four `.noise` decks to each model bench run. It took 1.3, 1.1 and 1.7 processor-minutes at tt, ss and ff, and each run's `cpu_min` was 8.9, 7.3 and 10.0, on a machine whose load average stood near 9 on its 8 cores. The `.noise` decks take a few seconds together, and the transient takes the rest.

In CI, identical ngspice runs are shared between benches (`sukvane/runcache.py`), and a run's key holds only the cells that its deck reaches. The kicked transient, the stage deck and the bias deck reach no pump, so when the planted fault `fine_pump_base_copied` reruns the model bench at each corner, it takes them from the main run, provided its search picks the same band and vctrl. Only the fine pump's `.noise` deck is run again.
