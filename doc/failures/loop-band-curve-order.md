# Chosen band's curve out of order in the loop bench

## Seen

In a clean-clone CI run of commit b3deedd the loop bench stopped at ss with "band 15: the frequency does not rise with vctrl at every point". Search had taken band 15 for 800 MHz, and the bench had merged that band's three preset levels (0.57, 0.855 and 1.14 V at 1.71 V) with its own tuning points from 0.45 to 1.35 V.

## Cause

The preset levels come from the search's tuning run and the other points from a second stepped run. Two runs read one part of a curve to about 0.2%, and at ss the preset level 0.855 V sat only 5 mV from the point at 0.85 V, where the curve rises by about 1.2 MHz. With eight bands the same points lay as close, so the order held by chance.

## Fix

The loop bench leaves out every tuning point within 30 mV of a preset level (`curve_points` in `sukvane/benches/loop.py`, with its tests in `tests/test_loop_bench.py`). At 1.71 V that drops 0.55, 0.85 and 1.15 V, and at 1.8 V nothing, so the tt curve is unchanged. The nearest points then lie at least 30 mV apart, where the curve rises by seven times the runs' disagreement.
