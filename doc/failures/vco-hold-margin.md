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

## Drift at a fixed band and vctrl

`scripts/vco_drift.py` tunes a few bands at a few vctrl points at -40 and 125 °C with the vco bench's own tuning decks, and prints the change of each frequency in percent. It takes `--corner` (tt, ss, ff, ss_lowrc or ff_highrc), `--vdd`, `--bands`, `--vctrl` and `--ctrl` (a trial netlist of vco_ctrl), and costs about 2 to 3 processor-minutes for four bands at three points, against tens for the vco bench:

    python3 scripts/vco_drift.py --corner ff --out build/drift_ff

The runs below used bands 0, 3, 5 and 7 at 0.5, 0.9 and 1.3 V, on the schematic, with trial netlists of vco_ctrl on commit 678c68b. The netlist of row 9 is the one that commit 19c08ae adds unchanged, and its runs also held 1.2 V (and 0.6 V at ss). Search takes bands 4 to 7 at ss and bands 0 to 5 at ff, so those are the columns.

| Attempt | Change | ss, bands 5 and 7 (%) | ff at 1.89 V, bands 0, 3 and 5 (%) |
|---|---|---|---|
| 4 | none (tt: band 0 +5.1 to -0.2, band 7 -4.1 to -7.6; ff at 1.71 V: band 0 +1.7 to -3.2, band 7 -6.6 to -9.7) | +7.8 to +3.4, +2.9 to -0.6 | -2.3 to -6.4, -4.2 to -8.1, -6.7 to -10.1 |
| 5 | fixed share from the swing itself, (VDD - vbp)/56 kohm, as a behavioural source (a diagnostic deck only) | +12.2 to +6.4, +6.8 to +2.0 | +6.7 to -1.9, +4.6 to -3.7, +1.7 to -6.0 |
| 6 | fixed share copied from nbias, the nfet beta multiplier of bias_gen (constant gm against xhigh_po) | +37.8 to +17.2, +29.5 to +11.5 | +23.3 to +7.6, +20.7 to +5.5, +17.0 to +2.7 |
| 7 | fixed share from a pfet_01v8_lvt beta multiplier of the loads' device (w 1.2 and 4.8, l 0.35, K 4, 12 kohm of the 26% xhigh_po mix) | +40.8 to +18.6, +32.3 to +12.8 | +16.2 to +4.3, +13.7 to +2.3, +10.4 to -0.2 |
| 8a | swing reference at the loads' density (w 0.5, 60 kohm) | +15.1 to +7.2, +9.4 to +2.6 | +2.5 to -3.8, +0.5 to -5.5, -2.2 to -7.6 |
| 8b | swing reference at a quarter of its density (w 4, 42.5 kohm) | +2.4 to +0.9, -2.1 to -3.1 | -7.5 to -9.1, -9.4 to -10.7, -11.8 to -12.7 |
| 9 | regular-nfet follower into 70 kohm added to the tuned share (commit 19c08ae) | +8.3 to +3.2, +3.3 to -0.8 | -1.8 to -6.9, -3.8 to -8.4, -6.3 to -10.3 |

In attempt 7 the reference current rose by 63% at ss, 53% at tt and 43% at ff from -40 to 125 °C while the replica's swing moved by 40 mV at most (DC runs of vco_ctrl with bias_gen), so the ring does not run at a fixed gm/C. Its frequency follows the tail current over the swing more closely, but in the unchanged design that ratio still predicts band 5 at 0.9 V 14% (ss) and 20% (ff) faster hot than the drift deck measures.

## Which way was taken

Every current that the kit's devices give here (Vsg over a resistor at any density, a constant-gm reference with an nfet or an lvt pfet, the native follower's share) rises hot by more at ss than at ff, the same way the ring itself moves. A sum of such shares moves ss and ff together, so it shifts the drift of every corner alike. The shift that holds ff (+4%) moves the ss bands that search takes to +12%, and the tail current that would hold both (about 0.95 times its cold value at ss and 1.13 at ff, at the lock points) needs a flat share of about 2.4 times the tail current less two other shares, which was not built. A window that reaches higher at 1.89 V is set by the bench and the pump, not by vco_ctrl.

The design therefore takes the second way, a higher Kvco/f at the top of the window, where the ff hold fails (attempt 9). A second follower with a regular nfet starts near 0.7 V. Into 70 kohm it added 5.3 to 7.3 uA at 1.3 V and lifted the top step of the window from 0.19 to 0.23 to 0.26 /V at ff, 1.71 V and 125 °C, but also lifted the steps near 0.6 V at ff over 0.44 /V, so it now works into 140 kohm (commit a38c0f8, top step 0.23 to 0.24 /V in the same case, `vco-gain-window-top.md`). The same drift then moves the lock point less near the top. With 70 kohm the vco bench at ff (`signoff sim signoff/sukvane.toml vco --corner ff -j 2` on commit 19c08ae, stopped after the 1.89 V hold, whose margins were computed from its curves with the bench's own `hold_cases`) gave 68 mV at 1.89 V: search at -40 °C takes band 2 for 800 MHz, which needs 1.232 V at 125 °C, against 17 mV at ff for the unchanged design in `signoff/pending`. The other five cases kept 204 to 394 mV. With 140 kohm (commit a38c0f8) the same hold at ff and 1.89 V, run with the bench's own `measure_hold` on the drift deck's model includes (search at both ends, the chosen bands tuned at the other end, no vco bench run), gave 163 mV: search at -40 °C takes band 1 for 700 MHz, which needs 1.137 V at 125 °C, and band 3 for 800 MHz, which needs 1.059 V. At ff with high R and C (the passive crossing) the same run gave 40 mV, against -89 mV in `signoff/pending`: search at -40 °C takes band 5 for 800 MHz, which needs 1.260 V at 125 °C. The hold at 1.71 V, at tt and ss and at ss with low R and C was not rerun. The drift at a fixed band and vctrl is left as it was. The second follower's own current rises by only 3 to 5% from -40 to 125 °C at 1.3 V, and a narrower one (w 0.42 at l 2 or 4, with 35 or 17.5 kohm) runs above its zero-temperature point, so its current at 1.3 V falls by 13 to 24% hot (DC runs of vco_ctrl with bias_gen at ss and ff), the wrong way for ff.

## Fix

Not fixed. The drift in the bands that search takes is still up to +8.3% at ss and -10.3% at ff and 1.89 V. `hold_margin_design` and `hold-passive-crossing` stay open. The locked row, at least 0 mV, was met at every corner before this change.

## Sixteen bands

With the four-bit ladder the hold margin reads 102 mV at ss and 87 mV at ff (vco bench of commit 154220b, schematic, before the second tuned follower), against 40 and 17 mV with three bits. Search at each end of the temperature range now counts only the bands and preset levels that it and a one-count error ask for (`sukvane/search_tuning.py`), and only those bands are tuned across the window at the other end. The bench then took 26.1 processor-minutes at ss, 48.1 at ff (two supplies), 19.7 at ss and -40 °C and 20.3 at ff, 1.71 V and 125 °C. The tt corner was not rerun with the new hold search.
