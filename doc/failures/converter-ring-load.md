# AC-coupled converter loading the ring

## Seen

The AC-coupled converter with its coupling capacitor (MIM 2 x 2) on the ring node itself, first inverters of w 1.4 and 3.5 and a 147 kΩ self-bias, ran the ring in band 5 at vctrl 0.9 V at 745 MHz against 756 MHz with the nfet-pair converter, but in band 3 at 0.6 V at 435 against 524 MHz (-17%). The vco bench at tt then read Kvco/f of 0.675 /V at the foot of band 3's window, against 0.363 before, and at ss and ff the logic's search raised cal_fail for 600 MHz, because no pump code covers such a gain.

With a regular nfet follower (w 2, l 0.15) between the ring node and the coupling capacitor the curves kept their shape, but the ring ran 3% faster, and the vco bench's hold margin fell to -73 mV at ss and -43 mV at ff. With the follower at w 3 the ring ran within 0.5% of its earlier frequency at tt, and the hold margin was 61 mV at tt and 40 mV at ff, but -49 mV at ss.

## Cause

The first inverter sits at its own threshold, where its gain multiplies its gate-drain capacitance, and the coupling capacitor hands that load to the ring node. How much of it the ring sees depends on the ring's swing and frequency and on the self-bias resistance: 20 or 40 kΩ and 600 kΩ to 1.1 MΩ all slowed the ring more than 120 to 150 kΩ. The load therefore changed along the window and bent the tuning curves.

A follower presents its gate-drain capacitance and a bootstrapped gate-source capacitance, which hold along the window. A regular nfet follower loses headroom when cold at ss: from -40 to 125 °C band 5 at vctrl 1.25 V moved by +5.5% with it, against +3.7% with the nfet-pair converter, and search at 125 °C then left the 600 MHz lock point at 1.349 V when cold, outside the window.

## Fix

The followers are native devices (nfet_03v3_nvt, w 3, l 0.5). In the tuning deck at tt the ring runs at 527.6, 759.9 and 634.8 MHz in band 3 at 0.6 V, band 5 at 0.9 V and band 3 at 1.2 V, against 524.3, 755.9 and 631.9 MHz with the nfet-pair converter. From -40 to 125 °C, band 5 at 1.25 V and ss moves by +3.1% (+3.7% before) and band 2 at 1.2 V and ff by -7.1% (-7.4% before).

## Runs

Tuning decks of the ring with vco_ctrl, bias_gen, twelve converters, lane loads and wiring, without mismatch (exploratory decks, not committed), and the vco bench (`signoff sim signoff/sukvane.toml vco`) at tt, ss and ff for each follower.
