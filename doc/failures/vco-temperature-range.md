# Band plan misses the range at the corner crossings

## Seen

The sign-off corners pass with room to spare, but the two crossings of process against temperature fail at opposite ends of the range.

| Case | f_low (MHz) | f_high (MHz) | Search margin (MHz) |
|---|---|---|---|
| tt, 1.8 V, 27 °C | 373.9 | 1160.1 | 124.2 |
| ss, 1.71 V, 125 °C | 369.7 | 1004.6 | 75.1 |
| ff, 1.89 V, -40 °C | 399.4 | 1401.3 | 146.0 |
| ss, 1.71 V, -40 °C | 186.0 | 750.0 | -76.5 (no band holds 800 MHz) |
| ff, 1.71 V, 125 °C | 705.4 | 1480.2 | -126.8 (no band holds 600 or 700 MHz) |

## Cause

The oscillator runs much faster hot. The control current comes from nbias, whose beta multiplier current rises steeply with temperature, and from a degenerated lvt branch whose threshold falls hot. The lvt loads also need less swing hot. In the sign-off corners the slow process is hot and the fast process cold, so process and temperature cancel. At the crossings they add, and band 0 at vctrl 0.5 V moves from 186 MHz to 705 MHz, far more than eight bands of fixed capacitance can cover.

## Fix

Not fixed yet. The temperature coefficient of the control current must fall by about half before any band plan can cover both crossings. Candidates are a control current from a VDD-ratio voltage across an xhigh_po resistor, as the pumps use, or a classic replica bias in which vctrl sets the load bias and the tail follows. Both cases are kept as crossing runs outside CI.

## Run

signoff sim of the vco bench at ss with --at temp=-40 (1.71 V) and at ff with --at temp=125 --at vdd=1.71, outside CI.
