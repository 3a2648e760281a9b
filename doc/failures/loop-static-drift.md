# Static phase error read from a moving loop

## Seen

In the clean-clone CI of commit 39f13c3 the loop bench gave static phase errors of 8.6, 33.7 and 12.2 ps at tt, ss and ff, but over the ten transistor cycles that they were read from, the feedback offset moved by -50.0, -72.8 and -23.8 ps. The figure was therefore a point on a transient and not a static error.

## Cause

Three things left the transistor run away from its lock point.

- The settling run's behavioural oscillator was fitted to tuning curves measured within 20 ns of an operating point that left the floating band-capacitor plates at 0 V. Those curves read slow, so the settling run locked 38, 81 and 12 mV above the transistor lock point, and the offset it handed over belonged to another loop state.
- The start-up passes that place the transistor run at its lock point accepted a feedback period within 200 ppm of the reference, read over three periods. At 200 ppm the feedback slides by 2 ps a cycle before the loop has corrected anything.
- The behavioural divider of the settling run drove the feedback net from an ideal source, with a 20 to 80% rise of 57 ps at ss against 108 ps from the transistor divider. The detectors start their pulses below half of VDD, so the settling run held its lock later than the transistor loop does. This was found while the first two causes were being fixed, and it accounts for about half of the gap at ss.

## Fix

Since commit 681f3b7 the plates have a DC path and settle within about 100 ns, so a tuning curve measured from the operating point is the settled curve. The loop bench now works as follows.

1. It runs the pump, PFD, filter, range detector and divider decks and counts every band at the three preset levels, and band search in `model/search.py` picks the band and pump code from those counts. Only the chosen band is tuned across the window. The divider deck runs because the loop parameters hold the divider's highest clock.
2. At ss and ff the settling run uses the oscillator fitted to that settled curve. Its outputs drive the phase outputs and the divider directly (`phase_buf_passthrough.spice`), since no phase spacing is read from it. The divider stand-in (`div678_passthrough.spice`) drives the feedback net through the divider's own output inverter and the flop gates on it, so the detectors see a transistor edge. The run halts every five cycles and ends in fine mode once the feedback has moved less than 0.5 ps against the reference source edge since the last halt and the C1 node less than 0.19 mV over the last 300 ns, after 100 checks at most. The C1 condition is needed because the offset stops moving well before C1 does, and the still-C1 check over the last 300 ns must pass. The source edge is used because the buffered reference wanders by about 3 ps from cycle to cycle at the settling run's 200 ps steps.
3. The start-up passes accept 20 ppm, read over eight feedback periods.
4. One transistor run starts in lock from the settled offset and range node, gives 30 plain cycles, and then takes the 1 ns reference step. Its response over 600 ns is compared with the sampled model started at its own lock point. At tt the whole transistor loop takes the same step after its lock window, so no settling run is needed there.

`static_drift_ps` is the change of the offset over the last five plain cycles, from a straight line through them. `static_phase_error_ps` is printed only where that drift is under 2 ps, and the bench says why it is not given otherwise.

| Figure | Run | Condition for the figure |
|---|---|---|
| `static_phase_error_ps` | whole loop (tt), transistor run started in lock (ss, ff) | drift under 2 ps, lock (tt) or a settled settling run and ten counted cycles (ss, ff) |
| `static_drift_ps` | same run | printed at every corner |
| `model_step_error_pct` | same run, against the model | printed at every corner |
| `step_correction_right` | same run | vctrl falls after the step and the lag shrinks by a fifth or more |
| `locked` | whole loop (tt), settling run and transistor run (ss, ff) | a hand-over and a still C1 node, ten counted cycles and a right correction |

## Runs

Every run below is `SUKVANE_JOBS=2 signoff sim signoff/sukvane.toml loop --corner C -j 1` on the schematic, on an otherwise busy 8-core machine, in the order given. The first ss run stopped in band tuning, where the stepped sweep of commit 72ba9d4 found only two edges of band 0 at 0.57 V, and gave no figures. Commit c98be9a fixed that sweep.

| Run | Corner | Code | Result |
|---|---|---|---|
| 1 | ff | settling run ended on the buffered reference edge, ideal divider output | settling ended at 1160 ns with a C1 tail of 41.4 ps (not settled), ten cycles moved by -12.1 ps, drift -2.87 ps, `model_step_error_pct` 6.09, right sign, wall 15:38; the bench then stopped on a printing fault |
| 2 | tt | step at 657 ns | not locked (worst deviation 76.3 ps, C1 tail -221 ps), power 6.488 mW, `model_step_error_pct` 7.54, right sign, drift 1.21 ps, 20.6 processor-minutes, wall 17:44 |
| 3 | ss | source-edge and C1 stop, ideal divider output | settled at 2812 ns (C1 tail 7.3 ps, move -0.32 ps), start +4.3 ppm, fit error -5.1 mV, locked 1, offset 59.9 to 12.4 ps over the ten cycles, drift -27.68 ps so no static error, `model_step_error_pct` 8.67, right sign, 23.3 processor-minutes, wall 17:43 |
| 4 | ss | `loop_lock.start_up` and `run_locked` alone on run 3's header and cells, offset 0, 30 cycles, no step | offset between -1.3 and +9.9 ps throughout, so the transistor loop holds lock near 5 ps and not at the settling run's 60 ps |
| 5 | tt | step at 1307 ns | locked 1 (lock 448 ns after release, worst deviation 1.9 ps), power 6.489 mW, `model_step_error_pct` 7.30, right sign, drift 0.36 ps, but C1 tail -25.9 ps so no static error, 24.5 processor-minutes, wall 21:44 |
| 6 | ff | final | settled at 1560 ns (C1 tail 4.1 ps), start +4.1 ppm, fit error -0.55 mV, locked 1, `static_phase_error_ps` 7.9 with drift 0.03 ps, `model_step_error_pct` 5.90, right sign, 19.9 processor-minutes, wall 13:58 |
| 7 | ss | final | settled at 2812 ns (C1 tail 7.8 ps, move 0.33 ps), settling offset 29.6 ps, start +4.3 ppm, fit error -5.08 mV, locked 1, offset 26.4 to about 8.4 ps over the ten cycles, drift -13.54 ps so no static error, `model_step_error_pct` 7.41, right sign, 18.5 processor-minutes, wall 13:17 |
| 8 | tt | final, step at 1707 ns | locked 1 (lock 458 ns after release, worst deviation 0.8 ps, C1 tail -8.3 ps), power 6.488 mW, `static_phase_error_ps` 13.2 with drift 0.13 ps, `model_step_error_pct` 7.29, right sign, 33.1 processor-minutes, wall 30:40 |
| 9 | ss | 30 plain cycles | settled at 2812 ns, offset 26.4 to 5.0 ps over the 30 cycles, `static_phase_error_ps` 4.2 with drift 1.76 ps, `model_step_error_pct` 5.57, right sign, locked 1, 26.2 processor-minutes |

Runs 6 and 7 printed the settling run's description in its earlier wording. The tt run took longer than its 22 processor-minutes on an idle machine because other benches filled the machine. Their feedback edges now match within about 10 ps from 10 to 90%, yet at ss the transistor loop still holds lock about 25 ps earlier than the settling run, so `static_phase_error_ps` is not given there. The remaining difference between the two loops at ss has not been found. The transistor run therefore gives 30 plain cycles before its step, and run 9 reads the static error from the last five of them. The fit error of -5 mV at ss shows that the transistor ring runs 0.14% faster than the stepped tuning sweep reads at its lock point, which the start-up passes correct and which does not move the offset.

## Drift at ff from cycle-to-cycle wander

In the clean-clone CI run of commit 03c052d (schematic) the transistor run started in lock at ff moved only -0.8 ps over its 30 plain cycles, from 6.5 ps, but its last five offsets (8.35, 8.68, 8.74, 8.24 and 7.71 ps, then 5.69 ps) gave a drift of -2.80 ps, so the static error was not given. The offset wanders by about a picosecond from cycle to cycle at ff. The buffered reference edge of that run also wanders by up to 1.3 ps against its source edge, against 0.1 ps at ss, so the wander is the integrator's edge error at the fast corner and not a moving loop.

The run started in lock now places its own step. It gives 30 plain cycles, then halts three quarters of a period after each fifth source edge, where the pumps are idle. At each halt it reads the feedback minus reference offset of the last five cycles at the `ref` and `fb` nets, with the same straight line as `static_drift_ps`. Once that drift is under 1.8 ps, or after 60 plain cycles, it moves every later reference source edge 1 ns later by an `alter` of the source's own PWL and runs 600 ns past the first moved edge. The bench reads the count of plain cycles from the run's log, checks it against the step in the written reference edges, and judges the drift again against 2 ps. The limit, the five-cycle window, the 30 plain cycles and the 600 ns response are unchanged.

The control was checked on the CI run's ff deck of `locked.sp` with five plain cycles and a 20 ns response in place of 30 and 600 ns (schematic, commit 4e3667f). It read offsets of 6.45, 6.98, 6.45, 7.08 and 7.06 ps, the bench's own first five of that run, stepped after five cycles, and moved the next reference edge from 102.06 to 103.06 ns. The full ff bench has not been run with it yet.

## Start-up passes on plates from 0 V

The operating point that every start-up pass starts from leaves the plates behind the band's off switches at 0 V. Once the ring oscillates they clamp their troughs near vss, which takes about 100 ns, so the ring's frequency is still moving when the pass reads it. At ss the chosen band 15 turns every switch off. The accepted pass of the CI run of commit 03c052d (schematic, `locked_startup2.sp` at ss, vctrl 0.96134 V) read -1.1 ppm over its last eight feedback periods, but its single periods moved from +4345 to -296 ppm and were still falling by about 100 ppm a period at its end.

That pass was run twice more with KLU on this machine. Run A as it was, which gave the same periods to the ppm and ended with every ring node 0.966 to 0.974 V above its plates. Run B with each plate started that far below its ring node's start. Its periods were -326 to -471 ppm from the second period on, and its eight-period read was -405.7 ppm. The ring of the transistor run started in lock at ss therefore ran about 400 ppm fast, which the loop then had to take up during the plain cycles.

Every start-up pass after the first now starts its plates with the charge (ring node minus plate, averaged over the last 5 ns) that the pass before ended with, and the run started in lock starts with the charges of its accepted pass. A pass whose plates started from 0 V is neither accepted nor used for the secant, so at least two passes run wherever the band turns a switch off. The deck that the bench writes for such a pass gives the same plate start values as run B.

`loop_lock.start_up` and `run_locked` were then run alone at ss on the CI run's header and cells (schematic, commit add3af4), from its first vctrl of 0.972 V, with the settling run's offset of 27.44 ps and range node of 0.1209 V. The passes read -2999.8 ppm (plates from 0 V), -542.1, -46.1 and +4.4 ppm at 0.97200, 0.96177, 0.95993 and 0.95975 V, so the run started in lock 1.6 mV below the CI run's 0.96134 V. Its offset fell smoothly from 26.2 to 21.0 ps by the 13th cycle and ended at 21.66 ps, and the run stepped after the 30 plain cycles with a drift of 0.00 ps over the last five, against 1.49 ps and an offset that was still rising from 2.5 to 7.0 ps in the CI run. The transistor loop at ss therefore holds lock within about 6 ps of the settling run's offset once its ring starts settled, so the plate start accounts for most of the difference between the two loops at ss described above. These five runs took 31.2 processor-minutes on a busy machine. At ff, where band 5 turns half of the switches off, the same start from the CI run's 0.98521 V read -892.8 ppm (plates from 0 V) and then +14.3 ppm at 0.98260 V, so two passes were enough against the CI run's three. The full ss and ff benches have not been run with this change.

