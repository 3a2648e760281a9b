# Static phase error read from a moving loop

## Seen

In the clean-clone CI of commit 39f13c3 the loop bench gave static phase errors of 8.6, 33.7 and 12.2 ps at tt, ss and ff, but over the ten transistor cycles that they were read from, the feedback offset moved by -50.0, -72.8 and -23.8 ps. The figure was therefore a point on a transient and not a static error.

## Cause

Two things left the transistor run away from its lock point.

- The settling run's behavioural oscillator was fitted to tuning curves measured within 20 ns of an operating point that left the floating band-capacitor plates at 0 V. Those curves read slow, so the settling run locked 38, 81 and 12 mV above the transistor lock point, and the offset it handed over belonged to another loop state.
- The start-up passes that place the transistor run at its lock point accepted a feedback period within 200 ppm of the reference, read over three periods. At 200 ppm the feedback slides by 2 ps a cycle before the loop has corrected anything.

## Fix

Since commit 681f3b7 the plates have a DC path and settle within about 100 ns, so a tuning curve measured from the operating point is the settled curve. The loop bench now works as follows.

1. It runs the pump, PFD, filter, range detector and divider decks and counts every band at the three preset levels, and band search in `model/search.py` picks the band and pump code from those counts. Only the chosen band is tuned across the window. The divider deck runs because the loop parameters hold the divider's highest clock.
2. At ss and ff the settling run uses the oscillator fitted to that settled curve. Its outputs drive the phase outputs and the divider directly (`phase_buf_passthrough.spice`), since no phase spacing is read from it. The run halts every five cycles and ends in fine mode once the feedback has moved less than 0.5 ps against the reference source edge since the last halt, after 100 checks at most. The source edge is used because the buffered reference wanders by about 3 ps from cycle to cycle at the settling run's 200 ps steps.
3. The start-up passes accept 20 ppm, read over eight feedback periods.
4. One transistor run starts in lock from the settled offset and range node, gives ten plain cycles, and then takes the 1 ns reference step. Its response over 600 ns is compared with the sampled model started at its own lock point. At tt the whole transistor loop takes the same step after its lock window, so no settling run is needed there.

`static_drift_ps` is the change of the offset over the last five plain cycles, from a straight line through them. `static_phase_error_ps` is printed only where that drift is under 2 ps, and the bench says why it is not given otherwise.

| Figure | Run | Condition for the figure |
|---|---|---|
| `static_phase_error_ps` | whole loop (tt), transistor run started in lock (ss, ff) | drift under 2 ps, lock (tt) or a settled settling run and ten counted cycles (ss, ff) |
| `static_drift_ps` | same run | printed at every corner |
| `model_step_error_pct` | same run, against the model | printed at every corner |
| `step_correction_right` | same run | vctrl falls after the step and the lag shrinks by a fifth or more |
| `locked` | whole loop (tt), settling run and transistor run (ss, ff) | a hand-over and a still C1 node, ten counted cycles and a right correction |

## Runs
