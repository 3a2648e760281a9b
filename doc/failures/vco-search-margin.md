# Search margin under 2% at ss

## Seen

The vco bench prints, for 600, 700 and 800 MHz, how far the target lies inside the range between VDD/3 and 2VDD/3 of the band that the logic's search takes. With settled plates it read 1.41% (600 MHz, band 5) and 1.62% (700 MHz, band 6) at ss, and 1.85% (700 MHz) at ss and -40 °C. Every other corner and crossing keeps at least 2.25%.

## Cause

The band capacitors form a linear three-bit ladder, so the frequency steps between adjacent bands grow towards the fast end. At mid-rail they read 7.6 to 16.4% at tt, 8.4 to 17.1% at ss and 6.8 to 16.8% at ff, while a band spans only 16 to 17% between VDD/3 and 2VDD/3 (7.4 to 8.2% above mid-rail and 8.6 to 9.1% below at ss). Where a step is as wide as the span, a target that falls between the two bands keeps almost no margin in either. At ss band 5 reaches 608 MHz and band 6 starts at 603 MHz.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | nearer band at mid-rail, then the neighbour on the target's side before cal_fail | 1.41%, 1.62% and 1.85% as above |
| 2 | capacitor weights that minimise the largest step with the same total, so that f_low and f_high stay put (least-squares fit of each bit's capacitance to the measured mid-rail frequencies, then a minimax search) | the least possible largest step is 15.9% at tt, 17.1% at ss and 14.3% at ff, no narrower than today's, because the steps of a linear ladder cannot be equal in ratio |
| 3 | a search that keeps whichever candidate band gives the larger margin instead of the nearer one | at ss and 600 MHz the better of bands 5 and 6 gives 1.3% |

Attempts 2 and 3 were worked on the measured curves of the vco bench at tt, ss and ff, and were not simulated. A ≥2% margin for every target needs every step at least 4% narrower than the span. That takes a fourth band bit, or a band bit that scales the control current instead of the capacitance, or a span near 21% (Kvco/f near 0.37 /V), which the 0.22 to 0.44 /V range of the pump code does not allow.

## Fix

Not fixed (`search-margin` in `signoff/pending`).
