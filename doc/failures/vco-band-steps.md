# Band plan too narrow, then a gap at the fast end

## Seen

With the new control current the ring's bands at tt reached from 494 to 1112 MHz, but at ff (1.89 V, -40 °C) band 0 started at 691 MHz, so no band held 600 MHz. Widening the binary band capacitors by 1.5 times fixed ff (581 MHz) but opened a gap at ss and -40 °C: band 7 started 23.6% above band 6, the overlap fell to 13.8% and no band held 700 MHz between VDD/3 and 2VDD/3.

| Case | f_low (MHz) | f_high (MHz) | Overlap (%) |
|---|---|---|---|
| tt, binary 4.6 to 18.5 fF scaled 0.83 | 494.1 | 1111.9 | 52.2 |
| ff, same capacitors | 690.8 | 1474.1 | 61.3 |
| ff, binary scaled 1.25 | 581.2 | 1515.2 | 38.0 |
| ss, -40 °C, binary scaled 1.25 | 274.6 | 881.8 | 13.8 |

## Cause

At a fixed tail current the ring runs 25% faster at ff and -40 °C and 19% slower at ss and 125 °C than at tt, and the resistor corner moves the control current the same way. The bands must therefore span about 2.5:1 at tt. The fixed capacitance of a node is only about 24 fF, so a binary LSB large enough for that range makes the fastest step (band 6 to 7, the LSB alone) far larger than the slowest one.

## Fix

The band capacitors are weighted 1 : 2.3 : 5.2 (4.8, 11.2 and 24.9 fF), the set that keeps the largest step between adjacent bands smallest for the same total range. At ss and -40 °C the steps are then 9 to 19% and the least overlap is 35.5%, and ff starts at 545.9 MHz.

## Run

The vco bench at tt, ff and at ss with --at temp=-40, for each capacitor set.
