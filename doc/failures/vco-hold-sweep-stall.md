# Hold sweep stalls at fast, hot and low supply

## Seen

The vco bench at the fast and hot crossing (ff, 1.71 V, 125 °C) measured its eight bands, then stalled in the hold sweep that reruns the chosen bands at -40 °C. The deck of band 0 solved its first point (vctrl 0.57 V) and then sat in ngspice's transient operating point at 0.855 V for over ten minutes. The same point with a start kick of 0.1 V or 0.3 V solved in seconds, and a 0.3 V kick solved all three points of that deck, at 565.2 MHz for 0.855 V with either kick.

A supply ramp with `uic` was tried first. The ring ran, but the -40 °C curves came out far below the 125 °C ones at the fast crossing, and at slow and cold no band held 700 MHz at 125 °C, both against the operating-point sweeps. The oscillator's own reference most likely started in another state under the ramp, so that start was dropped.

## Cause

The 0.2 V kick on p1 leaves ngspice's operating point with no solution from gmin or source stepping at that bias, and its transient fallback does not finish. It depends on the kick alone, not on the sweep order, because the point stalls the same way in a deck of its own.

## Fix

`sukvane/vco_curve.py` gives every tuning deck a limit of 60 s and 40 s a point, about twice the longest normal deck on a loaded machine. A deck that reaches it runs once more with a 0.3 V kick, and a second stall or any other ngspice error fails the curve.

## Run

The vco bench at `--corner ff --at temp=125 --at vdd=1.71`, oscillator of commit 2ed1ce9, and single-point decks of band 0 at ff, 1.71 V, -40 °C with kicks of 0.1, 0.2 and 0.3 V.
