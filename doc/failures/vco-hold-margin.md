# Hold margin under 40 mV at ss and ff

## Seen

With settled band plates, the vco bench's hold margin, taken in the band that the logic's search picks at one end of -40 to 125 °C and tuned at the other end, read 62 mV at tt, 39 mV at ss and 6 mV at ff, against a design target of 40 mV. The ff case is 700 MHz at 1.89 V: search at -40 °C takes band 1, which needs 1.294 V at 125 °C. The ss case is 700 MHz: search at -40 °C takes band 7, which needs 0.539 V at 125 °C. At 1.71 V every ff case keeps at least 225 mV.

## Cause

At a fixed band and vctrl the frequency moves with temperature by an amount that depends on the band. From -40 to 125 °C band 0, whose capacitors are all switched in, moves by +5 to 0% at tt, +14 to +9% at ss and -3 to -7% at ff (1.89 V) across the window, while band 7 moves by -4 to -8%, +4 to 0% and -10 to -13%. The control current's temperature coefficient shifts every band alike, and ss would need a cooler current where ff needs a hotter one, so no single coefficient centres both. The band steps of up to 17% (see `vco-search-margin.md`) also leave a lock point up to about 0.3 V from mid-rail before the temperature moves.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | settled plates, logic's own band choice, both supplies | 62, 39 and 6 mV at tt, ss and ff |
| 2 | the twelve converters biased from a temperature-flat 40 uA instead of nbias (a diagnostic deck only) | band 7 at ff and 1.89 V moved -11.8% instead of -13.0%, so the converters' bias gives about a tenth of the drift |
| 3 | vco_ctrl's sum mirror driven through a native follower (attempt 3 of `vco-gain-window-top.md`) | band 7 at ff and 1.89 V moved -14.7% |

Moving the fixed share's resistor mix to 40% xhigh_po would add about +4.6% of current from -40 to 125 °C. By the table above that brings ff's band 7 to about -8%, but ss's band 0 to about +18%, so it was not run.

## Tolerance

`make hold-reltol CORNER=ff` ran the same hold with every tuning deck at reltol 1e-4 instead of 1e-3. Search took the same bands in all twelve cases, and every margin moved by 1 to 4 mV: the worst case read 9 mV instead of 6 mV, and the others 394, 115, 248, 228 and 399 mV at 1.89 V and 384, 375, 348, 335, 287 and 224 mV at 1.71 V. The hold margin is therefore good to a few millivolts at the bench's own tolerance, which the sign-off run keeps, because the tighter run took 56.8 processor-minutes against about 8.

## Fix

Not fixed (`hold-margin-design` in `signoff/pending`). The locked row, at least 0 mV, is met at every corner. The converter that replaces today's phase_buf changes the ring's load and its temperature dependence, so the compensation is best redone with it.

## Sixteen bands

With the four-bit ladder the hold margin reads 102 mV at ss and 87 mV at ff (vco bench of commit 154220b, schematic), against 40 and 17 mV with three bits. Search at each end of the temperature range now counts only the bands and preset levels that it and a one-count error ask for (`sukvane/search_tuning.py`), and only those bands are tuned across the window at the other end. The bench then took 26.1 processor-minutes at ss, 48.1 at ff (two supplies), 19.7 at ss and -40 °C and 20.3 at ff, 1.71 V and 125 °C. The tt corner was not rerun with the new hold search.
