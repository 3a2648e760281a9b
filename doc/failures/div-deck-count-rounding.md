# The divider deck failed a working clock on a rounded count

## Seen

With the static div4, the div deck stopped its ratio-6 sweep at 400 MHz at tt, although its own printed counts were right (73 clocks, 13 feedback rises, 3 quarter rises, 72 clocks in whole periods), and so were the written waveforms.

## Cause

The deck counts edges as the mean of a 0/1 vector times its length, which lands a rounding error off a whole number. Its full-swing check allowed one count of difference with `gt 1`. The feedback had 13 rises through 80% and 12 falls through 20% in the counted window, and the difference came out a little over 1.

## Fix

Every limit on a count now lies halfway between whole numbers (`gt 1.5`, `gt 4.5`, `gt ratio + 0.5`, `lt 6.5`), so a rounding error can't change a decision. The same deck then counted right at every corner, with the same highest clocks as before.
