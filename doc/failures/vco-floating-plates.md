# Floating band-capacitor plates

## Seen

Behind an off switch the bottom plate of a band capacitor had no DC path. The operating point left it at 0 V, and once the ring swung, each trough pulled it below vss until the switch's drain junction conducted. In band 7 at ss, 1.71 V and 1.0 V of vctrl, a 600 ns run of the ring with its converters read 797.2 MHz over 15 to 45 ns and 802.8 MHz over 450 to 510 ns, still rising, with the plates' means at about 0.1 V and their troughs at -0.22 V. The junction charges a plate with a few nanoamperes at most, so the settled level depends on the ring's history and, at -40 °C, is never reached in a search's count window.

## Cause

A junction clamp sets the level of a floating node only through its forward current, which falls by a decade for every 60 to 90 mV. The plate therefore settles on a logarithmic tail. A plain resistor to a fixed level would settle it, but the plate sees about 1.8 fF and 150 kOhm of distributed xhigh_po at 600 MHz whatever its length, which adds about 3.5 fF to each ring node and would cost band 7 about a tenth of its frequency.

## Fix

The band bit inverters now pull an off switch's gate to voff instead of vss. voff is the gate of a diode 14 times the widest switch, fed about 1 uA through 1 MOhm of xhigh_po, so an off switch sits in weak inversion. Above vss it sinks about 45 nA from its plate (w 4), and below vss it turns on hard, so each plate clamps its own trough a few tens of millivolts below vss. The switch was already there, so no capacitance is added.

| Run (schematic, band 7, vctrl 1.0 V unless noted) | 15 to 45 ns (MHz) | settled (MHz) | Difference |
|---|---|---|---|
| ss, 125 °C, floating plates | 797.21 | 802.75 and rising | over 0.7% |
| ss, 125 °C, plates in weak inversion | 806.11 | 805.66 | 0.06% |
| ss, -40 °C | 802.98 | 802.50 | 0.06% |
| ff, 1.89 V, -40 °C | 1376.99 | 1376.02 | 0.07% |
| ff, 1.71 V, 125 °C | 1142.80 | 1142.13 | 0.06% |
| tt, vctrl 0.9 V | 1011.84 | 1011.09 | 0.07% |

After a change from band 0 to band 7 at 100 ns, the window from 50 to 110 ns after the change read within 0.03% of the settled ring at ss and ff, at -40 and 125 °C. These runs were one-off decks of the ring, vco_ctrl, bias_gen and the twelve converters on their loads at reltol 1e-3 and a 25 ps step, kept outside the project. `make band-change` is the recorded check at the search's own gap.

A stepped tuning sweep reads a band within 0.1% of 300 ns runs of single points (tt, band 7), and a sweep with vctrl falling read 0.25% fast at 0.5 V, so every sweep steps upwards. `make curve-check` at tt (commit 419b154 and later) found the stepped sweep of bands 0, 3 and 7 within 0.164% of one transient a point, over the nine points from 0.5 to 1.3 V.
