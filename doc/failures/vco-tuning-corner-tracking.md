# Tuning span lost at the slow corner

## Seen

With 50 uA of the control current mirrored from nbias and the rest from vctrl through a degenerated lvt nfet, band 0 covered 566 to 697 MHz at tt but only 628 to 677 MHz at ss (8%). A V-to-I taken wholly from nbias through a differential pair against VDD/2 moved the other way: ss ran fastest and ff slowest, with ff band 0 under 300 MHz at vctrl 0.5 V.

## Cause

bias_gen is a beta multiplier, so nbias rises at ss and 125 °C (lower mobility) and falls at ff and -40 °C. The degenerated branch moves with 1/R and the threshold, the opposite way. With the fixed share large, the fixed part swamped the tuning part at ss.

## Fix

The nbias share was cut to 20 uA (w=4 l=1) and the degenerated branch (lvt nfet w=4 l=1, about 10 kohm) carries the rest, so the two corner trends largely cancel at mid-window. Band spans over the window are now 1.46 (ss) to 2.0 (ff) for band 0, and the search margin is 75 MHz or more at every corner. The cost is a spread of Kvco/f from 0.50 /V (ss) to 0.98 /V (ff).

## Run

Tuning bench at tt, ss and ff, bands 0 and 7 at vctrl 0.5, 0.9 and 1.3 V, then the full vco bench in sign-off at the three corners.
