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

A fourth band bit gives sixteen bands. The capacitors on every node are 2.6, 5.2, 10.8 and 22.4 fF (2.6 fF is the LSB, band0), close to binary, so the total stays near the three-bit ladder's 41 fF and f_low and f_high hardly move. The weights came from a minimax search of the largest step on a model f ∝ 1/(C0 + C) with C0 fitted to the three-bit curves, for the same total. With near-binary weights the largest step is the LSB alone against the fixed node capacitance, between bands 14 and 15 at the fast end, where the slow corner finds 800 MHz.

Each step below is the ratio of adjacent bands at mid-rail, and each range the span of a band between VDD/3 and 2VDD/3, both as the vco bench prints them. The rule is that every step stays at least 4% plus two counts (about 2%) under the ranges of both its bands.

| Run | Steps (%) | Ranges (%) | Least range minus step (%) | f_low, f_high (MHz) | Least overlap (%) |
|---|---|---|---|---|---|
| tt | 3.8 to 8.2 | 18.1 to 20.5 | 9.9 (band 14 to 15) | 387.0, 1089.5 | 66.9 |
| ss | 3.3 to 9.6 | 16.7 to 18.8 | 7.1 (band 14 to 15) | 288.8, 843.5 | 59.1 |
| ss, -40 °C | 3.5 to 11.2 | 20.4 to 23.6 | 9.2 (band 14 to 15) | 253.5, 850.3 | 60.0 |
| ff | 3.6 to 6.5 | 18.8 to 21.4 | 12.3 (band 14 to 15) | 546.5, 1436.8 | 73.6 |
| ff, 1.71 V, 125 °C | 3.3 to 5.8 | 15.9 to 16.9 | 10.0 (band 14 to 15) | 502.7, 1191.3 | 73.4 |

The steps of every run, from band 0 to 1 up to band 14 to 15:

| Run | Steps (%) |
|---|---|
| tt | 4.2 3.8 4.6 3.8 5.0 4.5 5.5 4.8 6.0 5.4 6.7 5.7 7.3 6.7 8.2 |
| ss | 4.8 3.9 5.1 3.4 5.6 4.7 6.2 3.3 6.9 5.7 7.7 5.1 8.5 7.2 9.6 |
| ss, -40 °C | 5.1 4.2 5.6 3.6 6.2 5.1 6.9 3.5 7.6 6.4 8.7 5.7 9.8 8.3 11.2 |
| ff | 3.6 3.6 3.9 4.2 4.2 4.1 4.5 6.2 5.0 5.0 5.5 5.9 6.0 5.9 6.5 |
| ff, 1.71 V, 125 °C | 3.3 3.3 3.6 3.8 3.8 3.8 4.1 5.6 4.5 4.5 4.9 5.3 5.4 5.3 5.8 |

The search margins, for the band that search takes and every band that a one-count error can take, are:

| Run | 600 MHz | 700 MHz | 800 MHz |
|---|---|---|---|
| tt | 8.86 (band 7) | 8.29 (band 10) | 7.96 (band 12) |
| ss | 7.11 (band 12) | 6.61 (band 14) | 2.07 (band 15) |
| ss, -40 °C | 5.96 (band 13), 4.19 (band 12) | 5.85 (band 14) | 2.76 (band 15) |
| ff | 4.27 (band 0) | 8.48 (band 3) | 9.40 (band 6) |
| ff, 1.71 V, 125 °C | 6.99 (band 2) | 6.23 (band 6) | 6.79 (band 9) |

The least margin is now set by the top of the fastest band at ss, which reaches 800 MHz only 2.07% inside its range, and not by a step. The runs are `signoff sim signoff/sukvane.toml vco` at each corner and crossing (tt on commit 753f9f9, the others on commit 154220b, whose ring is that of 753f9f9), schematic. The tt figures were read with the bench's own functions from the curves of that run, which was stopped before its hold search because it had loaded the three-bit search. The other figures are the lines that the bench printed.
