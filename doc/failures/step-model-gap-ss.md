# Step gap at ss from the band plates' start

## Seen

The step bench on the circuits of commit 2d864b1 read `model_step_error_pct` 11.62 at tt, 5.24 at ff and 27.50 at ss, against a limit of 20. At ss the model overshot to about 1150 ps of feedback movement and came back, while the transistor loop rose more slowly and crept up from below to about 890 ps after 580 ns. Before the step the transistor feedback already came about 7 ps earlier every cycle. A constant bleed current added to the model brought the gap down to 18.0% at best (-0.2 uA), but the model still overshot, and that current came from no block deck.

## Cause

The transistor loop was not in lock when the step came, because its ring was still speeding up from the start state. The model and its parameters are not at fault.

| Run (ss, band 7, code 10) | What it showed |
|---|---|
| Charge per cycle from C1 and C2 against phase offset, in the finished step run | About -5 fC a cycle at a steady -131 ps from 550 ns on, while vctrl kept falling at 0.17 mV a cycle, so the loop was tracking a frequency ramp and not a leak |
| Feedback frequency per cycle against the band 7 curve at the mean vctrl, same run | The ring ran 0.65 MHz under the curve at 62 ns and 3.9 MHz over it at 690 ns, pumps off or on |
| Step rerun with more vectors (`build/stepfix/step`) | 27.50%, the same figure, so the deck and its start are reproduced |
| No-step twin from the same start (`build/stepfix/nostep`) | The feedback drifted from -5 ps to -320 ps with no step at all |
| Step minus twin against the model | 9.93% (at cycle 9), with the transistor response overshooting to 1182 ps like the model |
| Bias and vco_ctrl nodes in both runs | nbias, ncp, pcp and the vco_ctrl reference (rb, ra, rc) flat after 120 ns |
| Ring and converters alone, vctrl held, pumps off, every node saved, 600 ns (`build/stepfix/ringall2`) | 958.2 MHz at 42 ns, 962.7 MHz at 300 ns and 964.5 MHz at 558 ns. The only analog nodes that moved were the 24 band-capacitor plates, whose means rose from 0.01 to 0.05 V to 0.10 to 0.12 V and were still rising |

Band 7 turns every band switch off, so the bottom plates of all three capacitors on each ring node float behind an off nfet. The operating point that starts the loop deck leaves them at 0 V, with the ring balanced. Once the ring swings, each plate is pulled below vss on every trough, and the off switch charges it back over microseconds. While a plate conducts on its troughs, its capacitor loads the ring node, so the ring speeds up as the plates charge. At tt (band 5, two of three capacitors floating) the same drift is about 1 MHz over the run, which is why tt still passed.

In the chip the plates settle during the sequencer's wait after power-up and during band search, long before lock, so this is a fault of the bench's start and not of the circuit.

## Fix

`run_step` now starts every floating plate with its capacitor charged to its ring node's trough, which is the replica level in vco_ctrl (`xctrl.rep`), in each start-up pass and in the run (`plate_starts` in `sukvane/loop_lock.py`). The loop bench's runs are unchanged.

With that start the ss start-up passes found the lock point at 0.9384 V instead of 1.0246 V, so the ring with charged plates runs about 2.2% faster at a given vctrl. The tuning-curve deck starts its plates at 0 V too and measures within 20 ns, so the model's curves for bands with floating plates are low by up to that much at ss. That moves the lock vctrl and band search, not the step response, and it is left open here.

## Run

The step run and its twin above used the finished ss run's header, cell netlist and start-up (vctrl 1.0246 V). The fixed start was run as a step and a no-step twin at ss from one set of start-up passes, and compared as `step_part` does, with the model at its own lock point.

| Run (ss, plates started at their trough) | Figure |
|---|---|
| Start-up passes | 1.0246 V gave -21803 ppm, 0.9344 V +1043 ppm, 0.9384 V -20 ppm |
| No-step twin (`build/stepfix/plated`) | Feedback offset between -1.5 and +16.6 ps over the whole run, moving by about 0.6 ps every 10 cycles at the end (against -320 ps from the old start) |
| Step against the model, as `step_part` compares | 6.92% (worst at cycle 19), against 27.50% from the old start |

The transistor response now overshoots the 1 ns step and comes back, like the model's.

With the new start, `signoff sim signoff/sukvane.toml step --corner C` on commit a605841 gave 6.96% at tt, 6.81% at ss and 4.60% at ff, each worst gap at cycle 56, 20 and 5 after the step, on the schematic.
