# Range comparator offset at the divided thresholds

## Seen

With the divided mode's taps at 5% and 8.75% of VDD, the range detector's comparator tripped well above its threshold. The filtered node was forced through a slow ramp from 0 V to 0.3 V and back over 20 µs, with the detector's bias from bias_gen, on the schematic. The comparator tripped 12 to 19 mV above the threshold at tt, 40 to 61 mV above it at ss and 7 to 8 mV above it at ff. At ss that put the entry point at 8.6% of VDD instead of 5%. At the normal thresholds the same ramp gave -1.4 to +5.7 mV at every corner.

## Cause

The gain stage's nfet (1/0.5) tripped at a different voltage from the mirror's diode (2/1), so the two halves of the pfet pair had unequal drain voltages at the trip point. At the normal thresholds the pair's sources sit near 1.2 V and the pair has enough drain headroom for this to cost a few millivolts. At the divided thresholds the sources fall to about 0.85 V. The pair then works close to the edge of saturation, where the same drain mismatch moves its current much more.

## Fix

The mirror and the gain stage are now low-threshold nfets of one size (2/1), and the gain stage runs at the mirror's 2.5 µA, so cmp trips at the mirror's own voltage. The low-threshold mirror also lowers the pair's drains by about 0.1 V. With the same ramp the mean of the rising and falling trip lies within 1.1 mV of the threshold at tt, ss and ff in both modes, and each trip within 4.4 mV, the rest being the comparator's delay on the ramp.

The three lower pieces of the threshold divider are each 20 nm longer than the 16 µm piece that they replace, which keeps thr20 and thr35 within 0.01% of VDD of their old values at tt. The normal mode's figures of the range deck stayed at 19.5 and 34.5% at tt, and they moved one step to 18.5 and 33.5% at ss. At ss the filtered node ends the 19% step within 1 mV of thr20. The old comparator's offset of about 5 mV had put that step on the fine side.
