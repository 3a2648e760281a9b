# Cost of the vco bench

## Seen

In the clean-clone CI run of commit 03c052d, on a machine loaded far past its eight cores, the vco bench used 80.8 processor-minutes at tt, 39.5 at ss and 75.8 at ff, and 31.9 and 33.7 at its two crossings (ss at -40 °C, and ff at 125 °C and 1.71 V). Its own logs hold the decks it ran:

| Run | Nine-point decks | Three-level decks |
|---|---|---|
| tt | 29 | 38 |
| ss | 19 | 5 |
| ff | 26 | 30 |
| ss at -40 °C | 16 | 0 |
| ff at 125 °C and 1.71 V | 16 | 0 |

A three-level deck of one band (44 ns) costs about half of a stepped nine-point deck (116 ns), as the runs below show.

## Cause

Two parts of the bench tuned curves that no judged figure needs.

- At a crossing only `vco_range_high_slow_cold` (f_high_mhz) and `vco_range_low_fast_hot` (f_low_mhz) are judged, but all sixteen bands were tuned.
- The hold tuned every band that search takes at one end across the whole window at the other end, one nine-point deck per band. The search at that other end had in almost every case already tuned the same band at VDD/3, VDD/2 and 2VDD/3, which span the part of the window where every hold case of that CI run lies (0.71 to 1.24 V).

## Fix

A crossing now tunes only bands 0 and 15 and prints f_low_mhz and f_high_mhz from them, with a line that names the two bands and the reason. Band 0 has every band capacitor switched in and band 15 none. In all five runs of that CI run every vctrl point rises with the band, so band 0 gives the lowest frequency and band 15 the highest. Every own corner still tunes all sixteen bands and prints every figure it printed before.

The hold reads the vctrl at the far end from the band's three preset points there. ln f is fitted as a quadratic in vctrl through the three points, and its rising root is taken. A band that the far end's search never reached is first tuned at the preset levels with the search's own deck and name, so its points join the search's. Where the root falls outside the span of the three levels, or the quadratic does not rise across it, three sweep points of 0.5 to 1.3 V (0.1 V steps) nearest the estimate are tuned and read as before. The printed hold lines and `hold_margin_mv` are unchanged in form. An end that is the corner's own temperature at the corner's own supply still reads its vctrl from the bench's full curves.

No root is read beyond the span. Through the points at 0.6, 0.9 and 1.2 V of all 106 nine-point curves in that CI run, the quadratic read every sweep point inside the span to within 4.5 mV of the stepped sweep. A target 20 mV above the top point read up to 5.5 mV low (band 6, ss at -40 °C), and one 20 mV below the bottom point up to 2.5 mV high, so the extrapolation drifts from the sweep as soon as it leaves the span.

## Check against the full curves

Every hold case of that CI run that is read at a far end is listed below. The full-curve vctrl is read from the nine-point hold curve as the bench did. The preset-deck root uses the three-level decks that the far end's search ran in the same CI run, which is what the bench now reads. The last pair fits the quadratic to the nine-point curve itself at the preset levels, exactly at 1.8 V and by linear interpolation between sweep points (marked *) at 1.71 and 1.89 V, and so shows the fit's own error apart from the decks'. Cases read at the corner's own end are left out, because the bench still reads them from its full curves. All figures are from the schematic.

| Corner | Supply (V) | Start to end (°C) | Target (MHz) | Band | Full curve (V) | Preset decks (V) | Difference (mV) | Nine-point curve at the levels (V) | Difference (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | -40 to 125 | 600 | 7 | 0.8401 | 0.8414 | +1.3 | 0.8399 | -0.2 |
| tt | 1.8 | -40 to 125 | 700 | 9 | 1.0192 | 1.0238 | +4.6 | 1.0184 | -0.8 |
| tt | 1.8 | -40 to 125 | 700 | 10 | 0.8583 | 0.8599 | +1.6 | 0.8580 | -0.4 |
| tt | 1.8 | -40 to 125 | 800 | 12 | 0.9335 | 0.9353 | +1.8 | 0.9326 | -0.9 |
| tt | 1.8 | 125 to -40 | 600 | 7 | 0.8424 | 0.8419 | -0.5 | 0.8416 | -0.8 |
| tt | 1.8 | 125 to -40 | 700 | 10 | 0.8180 | 0.8179 | -0.2 | 0.8178 | -0.3 |
| tt | 1.8 | 125 to -40 | 800 | 12 | 0.8420 | 0.8432 | +1.2 | 0.8413 | -0.8 |
| tt | 1.71 | -40 to 125 | 600 | 8 | 0.8027 | 0.8039 | +1.2 | 0.8024 * | -0.3 |
| tt | 1.71 | -40 to 125 | 700 | 11 | 0.7739 | 0.7759 | +2.0 | 0.7744 * | +0.5 |
| tt | 1.71 | -40 to 125 | 800 | 13 | 0.8253 | 0.8282 | +2.8 | 0.8256 * | +0.2 |
| tt | 1.71 | 125 to -40 | 600 | 8 | 0.8543 | 0.8538 | -0.5 | 0.8543 * | -0.0 |
| tt | 1.71 | 125 to -40 | 700 | 11 | 0.7834 | 0.7824 | -0.9 | 0.7823 * | -1.1 |
| tt | 1.71 | 125 to -40 | 800 | 13 | 0.7855 | 0.7852 | -0.3 | 0.7849 * | -0.7 |
| ss | 1.71 | 125 to -40 | 600 | 12 | 0.9387 | 0.9398 | +1.2 | 0.9398 * | +1.1 |
| ss | 1.71 | 125 to -40 | 700 | 14 | 0.8950 | 0.8982 | +3.1 | 0.8961 * | +1.0 |
| ss | 1.71 | 125 to -40 | 800 | 15 | 0.9771 | 0.9833 | +6.2 | 0.9792 * | +2.1 |
| ff | 1.89 | -40 to 125 | 600 | 0 | 0.8310 | 0.8330 | +2.0 | 0.8316 * | +0.5 |
| ff | 1.89 | -40 to 125 | 700 | 2 | 1.1396 | 1.1414 | +1.7 | 1.1388 * | -0.8 |
| ff | 1.89 | -40 to 125 | 800 | 5 | 1.2363 | not tuned | | 1.2360 * | -0.3 |
| ff | 1.71 | -40 to 125 | 600 | 1 | 0.9053 | 0.9063 | +1.0 | 0.9056 * | +0.3 |
| ff | 1.71 | -40 to 125 | 700 | 5 | 0.9437 | 0.9444 | +0.7 | 0.9437 * | -0.0 |
| ff | 1.71 | -40 to 125 | 800 | 8 | 0.9511 | 0.9527 | +1.6 | 0.9505 * | -0.6 |
| ff | 1.71 | 125 to -40 | 600 | 2 | 0.7826 | 0.7817 | -0.9 | 0.7820 * | -0.6 |
| ff | 1.71 | 125 to -40 | 600 | 1 | 0.8704 | 0.8700 | -0.4 | 0.8706 * | +0.2 |
| ff | 1.71 | 125 to -40 | 700 | 6 | 0.7631 | 0.7616 | -1.5 | 0.7619 * | -1.2 |
| ff | 1.71 | 125 to -40 | 800 | 9 | 0.7103 | 0.7090 | -1.3 | 0.7085 * | -1.8 |

The fit itself stays within 2.1 mV. Most of the larger differences come from the decks. At tt and 1.8 V the three-level decks read 0.03 to 0.14% above the nine-point decks at 0.6 V and 0.02 to 0.15% below them at 0.9 and 1.2 V, for the same band and temperature, which is 1 to 4 mV of vctrl at a Kvco/f of about 0.35 /V. The hold margins, which the worst cases set at 274 mV (tt), 313 mV (ss) and 64 mV (ff) in that run, therefore move by a few millivolts. The ff worst case (band 5 for 800 MHz at 1.89 V, searched at -40 °C and read at 125 °C) lies inside the span, and band 5 is tuned at 125 °C at the preset levels because the search there did not reach it.

## Runs after the change

All runs below are on the schematic with commit e29352b, started as `signoff sim signoff/sukvane.toml vco --corner CORNER -j 1` with `SUKVANE_JOBS=2`, on this machine with a load of 3 to 5 on its eight cores.

| Run | Nine-point decks | Three-level decks | Processor minutes | CI run of 03c052d |
|---|---|---|---|---|
| tt | 16 | 38 | 56.1 | 80.8 |
| tt at -40 °C | 2 | 0 | 2.9 | not run |
| tt at 125 °C and 1.71 V | 2 | 0 | 2.8 | not run |
| ss | 16 | 5 | 20.5 | 39.5 |
| ss at -40 °C | 2 | 0 | 2.3 | 31.9 |
| ff (run as ff at -40 °C, its own temperature) | 16 | 31 | 39.6 | 75.8 |

At tt every figure up to `kvco_over_f_window_min_per_v` is the same as in the CI run to the printed digit. The thirteen hold cases take the same bands and move by -1 to +5 mV of vctrl (band 9 for 700 MHz at 1.8 V, searched at -40 °C, reads 1.024 V against 1.019 V), and `hold_margin_mv` reads 276 mV against 274 mV. At ff every figure up to the hold is also the same. The fourteen hold cases take the same bands and move by -1 to +2 mV, and `hold_margin_mv` reads 62 mV against 64 mV (band 5 for 800 MHz at 1.89 V, searched at -40 °C, needs 1.238 V at 125 °C against 1.236 V). Band 5 was the one band tuned at the preset levels beside the searches' own, and no band at any corner needed window points. At ss every figure up to the hold is the same, the three cases read at -40 °C move by +1 to +6 mV as the table above predicts, and `hold_margin_mv` stays 313 mV, a case read at 125 °C from the full curves. At ss and -40 °C the bench printed f_low_mhz = 253.9 and f_high_mhz = 873.6, the same as the sixteen-band CI run. At tt the three-level decks now take more processor time than the sixteen nine-point decks (30.4 against 25.9 minutes from the decks' file times, 48 s against 97 s a deck), so the searches at the two ends and two supplies are most of what is left.

`signoff sim --corner ff` also runs the bench at the ss crossing's -40 °C, which is ff's own temperature, and runs it first, so that run gives the ff figures. The second, identical run at ff was stopped before it finished. `signoff sim` with `--at` judges the moved run as the corner itself, so it reports every row other than the range as not measured there. The CI's `signoff run` judged only the two range rows at the crossings.
