# Tuning curves caught in a faster mode

## Seen

With the first redesigned oscillator (commit d580dbf), the model bench at tt measured band 0 at 387, 403, 418 and 433 MHz from 0.5 to 0.8 V, then 934 MHz from 0.9 to 1.2 V and 499 MHz at 1.3 V. Every band showed the same jump by about 2.15 times. Band search then counted band 0 at 149 edges at mid-rail and chose it for every ratio, with a Kvco/f of 8 to 12 /V at the lock point. The same run stopped when band 0 at -40 °C gave no rising edge at all.

## Cause

The tuning deck started each point with a 0.7 V kick on one ring node. At some points the ring settled in a faster mode, or did not start, and the bench took the frequency of whatever it found. The loop parameters accepted the curve because every frequency was positive.

## Fix

The oscillator's tuning deck now starts 0.2 V off balance and runs a point that does not start once more with the larger kick (commit 2ed1ce9). Its tt curves rise smoothly over the window. The loop parameters now refuse a curve that does not rise at every point, so a ring in another mode stops the model bench instead of steering the search.

## Run

`signoff sim signoff/sukvane.toml step --corner tt -j 1`, commit d580dbf, and `sukvane.vco_curve.measure_curves` of commit 9296adc with the same tt header.
