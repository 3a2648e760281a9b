# Jitter set by the noise on vbn

## Seen

The first jitter estimate (`signoff sim signoff/sukvane.toml model --corner C -j 1` on commits 0999112, a655241 and 509dc2f, extracted ring) gave 27.96 ps at tt, 27.99 ps at ss and 25.08 ps at ff, against the 12 ps row. The bias chain gave 24.8 to 27.5 ps of it and the ring itself 3.7 to 5.8 ps. Every figure is an estimate from simulated sensitivities and device noise (`doc/jitter-budget.md`). The clean-clone CI run of commit 12b63f2 printed the same figures.

## Cause

The noise at vbn is 45.3 nV/√Hz at 1 MHz at tt. A one-point `.noise` of the oscillator deck put 39.4 nV/√Hz of it on the flicker noise of vco_ctrl's `Xndiode` (w 2.96, l 0.5), the diode that sets vbn. The ring's tails mirror it 5.4 times in width, and vbn carries no filter, so it reaches the ring's frequency as if it were on vctrl at about 570 nV/√Hz, outside the loop's bandwidth where the loop does not remove it.

## Fix

Not fixed. A larger-area diode lowers its flicker noise but must keep the tails' length to stay a mirror, so the tails and the drawn ring would change with it. A filter on vbn must sit well above the loop's crossover, or it costs the fine phase margin (58.75° at ff against 55°). Any change to vco_ctrl moves the band alignment, so the vco, loop and model benches must be run again after it. The row stays open as `sukvane:spec:jitter` with one estimate and no design attempt yet.
