# Calibration failure at slow and cold with low passives

## Seen

`make crossing-hold` on commit 98c688a, with the extracted ring, stopped at the slow crossing with low passives (ss, 1.71 V, low R and C). At -40 °C the logic's search took band 8 for 600 MHz and raised `cal_fail`. Band 8 ran 564.7, 599.4 and 628.4 MHz at VDD/3, VDD/2 and 2VDD/3, a gain of 63.7 MHz over the span, so the pump scale it asks for is 0.198 x 600 / 63.7 = 1.87. The largest code gives 1.5, and search accepts up to 15% beyond it (1.725).

| Condition (ss, 1.71 V, low R and C) | Range of a band between VDD/3 and 2VDD/3 (%) |
|---|---|
| 125 °C | 13.3 to 15.6 |
| -40 °C | 8.9 to 11.7 |
| ss corner (125 °C, high R and C), for comparison | 17.7 to 20.9 |

## Cause

Kvco/f falls cold at the slow process, as `vco-gain-spread.md` records for the slow and cold crossing, and low passives lower it further, as the table shows. Which part of vco_ctrl sets the passives' share was not traced. The drawn ring's larger tails drive its lvt loads at a higher current density than the schematic ring did, and in the recentring runs that flattened the frequency's rise with current (`ring-recentre.md`), so this is the most likely reason that the gain now falls just under the code range. On the schematic ring the same crossing searched and held (164 mV).

## Fix

Not fixed. The gain at this crossing needs about 8% more, or a pump code for a scale of about 1.9. A wider load lifts the gain at every corner, and the recentring runs showed loads of w 4 lift bands 1 to 3 over 0.44 /V near 0.6 V at tt (`ring-recentre.md`). The case stays open as `cal-fail-slow-cold-low-passives` in `signoff/pending`. No sign-off corner is affected. The ss corner's own hold search at -40 °C and 1.71 V, with high passives, found its bands and held 127 mV.
