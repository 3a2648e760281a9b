# Jitter set by the noise on vbn

## Seen

The first jitter estimate (`signoff sim signoff/sukvane.toml model --corner C -j 1` on commits 0999112, a655241 and 509dc2f, extracted ring) gave 27.96 ps at tt, 27.99 ps at ss and 25.08 ps at ff, against the 12 ps row. The bias chain gave 24.8 to 27.5 ps of it and the ring itself 3.7 to 5.8 ps. Once vbp was counted through its own measured sensitivity as well as vbn, the same tt lock point gave 29.98 ps of bias jitter and 30.42 ps in all (model bench at tt on the circuits of commit 86497ec with the estimate of commit d0354aa). Every figure is an estimate from simulated sensitivities and device noise (`doc/jitter-budget.md`).

## Cause

vbn was common to the four tails and carried both the fixed and the tuned share of the control current from one diode of 2.96/0.5. That diode's flicker noise gave 71% of the bias frequency noise at 1 MHz, the replica's tail 9%, the fixed share's diode 7% and the mirrors 10%. vbn carries the loop's control, so a capacitor on it can't help below about ten times the loop's crossover, where the noise is integrated.

## Fix

Each ring tail is split. A fixed tail (10/0.5) takes the swing-referenced share from `vbf`, which a 1.1 MΩ xhigh_po resistor and about 2.7 pF of gate low-pass below 41 to 56 kHz at every corner, and a tuned tail (24/1) takes the share above the window's bottom from `vbn`. A filtered copy of the reference current is subtracted from the tuned branch, so the tuned share carries about 38% of the tail current at the tt lock point and starts near 0.4 V at ss, -40 °C and low R and C. The sum of both shares is that of the single branch within 1 to 3% at every corner (DC operating points of the oscillator at 0.5, 0.812 and 1.3 V), so the band plan and the hold margins moved little. The bias was sized in four steps, each judged by a `.noise` run of the oscillator's bias deck at the tt lock point (band 12, 0.849 V, schematic) with the ring's measured sensitivities and the jitter integrated through that lock point's fine loop:

| Step | Change | Bias frequency noise at 1 MHz (Hz/√Hz) | Bias jitter at tt (ps) | What it left |
|---|---|---|---|---|
| Single tail | | 167 | 29.98 | diode 71% |
| 1 | split tail (tuned 16/1), quarter replica, vbn diode 8/1 | 61 | | the replica's fixed tail 41% |
| 2 | whole replica half cell, replica amplifier's pair 8/2, diode 16/1 | 39 | | Kvco/f at the window's top fell from 0.222 to 0.208 /V (band 15, tt, settled points), under the 0.22 of its row |
| 3 | tuned tails, diode and the replica's tuned tail 24/1 | 43.4 | 11.45 | 13.09 ps in all at tt, and a vctrl step took about 2.5 ns to settle, so stepped tuning sweeps read alternate steps unequally, and the model read a fine bandwidth of 1.563 MHz at tt from them |
| 4 | tuned V-to-I four times its current (gain of the pfet mirror 2.35), replica two half cells, diode 48/1, amplifier pair 16/2 | 29.5 | 7.98 | |

Step 3 was run through the whole model bench (`signoff sim signoff/sukvane.toml model --corner tt -j 1` on commit dd6f2b5 with the estimate of commit d0354aa, extracted ring), the others through the bias deck alone with the sensitivities that the step-3 bench measured (vbf 1.05, vbn 1.09 and vbp -0.706 GHz/V). After step 4 the largest parts are vbn's diode (30%), the replica's fixed tail (30%) and the tuned mirror Xsum (10%). The replica and the bigger diode cost about 0.5 mW at tt, and the four-fold V-to-I about 0.1 mW. A vctrl step of 0.1 V now settles at vbn to 82% in 3 ns at mid-rail, as the single branch did (84%).

## Result

The model bench on commit 709a481 (`signoff sim signoff/sukvane.toml model --corner C -j 1`, extracted ring) gives 5.34, 5.75 and 4.49 ps of bias jitter and `jitter_ps` of 7.29, 8.09 and 6.11 ps at tt, ss and ff, so the jitter row and its stretch row are met at every corner (estimates, `doc/jitter-budget.md`).
