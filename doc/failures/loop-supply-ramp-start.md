# Loop start from a supply ramp

## Seen

Started from a 2 ns supply ramp with `uic`, every node at 0 V, the transistor loop at tt still had its pump reference 1 V away from its operating point after 120 ns (pcp at 1.67 V against 0.655 V), nbias at 0.76 V against 0.785 V, and the feedback period still 4.7% long and shrinking. A run started in lock would have needed about a microsecond of transistor simulation, about 25 minutes at tt, before its first counted cycle.

With the supply at its level from the first step and the bias nets given by `.ic`, the pump reference jumped to 2.44 V in the first 0.1 ns and vctrl by 0.13 V, because a node left out of `.ic` (the supply node among them) starts at 0 V under `uic` and the first step kicks every capacitor on it.

## Cause

bias_gen's reference amplifier drives pcp from a 10 uA tail into about 8 pF (its own 20 by 20 um gate and the pump mirrors), so pcp slews at about 1.25 V/us. The pumps' followers charge their hold capacitors (4 and 8 pF) from 40 and 100 uA tails, which takes about 90 ns. The beta multiplier's start-up device passes well under 1 uA. None of this is a fault of the chip, whose sequencer waits 20 us after power-up, but it is too slow for a bench.

## Fix

The loop deck starts without an operating point, from `.ic` values of every node of the analog blocks (bias_gen, vco_ctrl, both pumps, the filter, the range detector, the ring and the converters). They come from an operating point of those blocks alone, under pll_core's instance and net names, with vctrl held at its start value, the pumps off and the detectors' outputs idle. Newton converges there from the pfd bench's node sets at tt, ss and ff in about 2 s, with no gmin stepping. The supply, the static inputs and their sources are given too. The ring is started 0.5 V off balance, and the dividers and detectors settle from 0 V within a nanosecond. At tt the feedback period then settles to within 1e-4 in 40 ns.

The start-up of bias_gen from a supply ramp is not checked by the loop bench.

## Run

Loop deck at tt, 1.8 V, 27 °C, band 5, code 00, vctrl 0.959 V, reference held low and pumps off, for 80 to 120 ns from each start.
