# Crossings of process, supply and temperature

The sign-off corners pair the slow process with the hot end and the fast process with the cold end. The specification's ranges also allow the crossings where process and temperature add for this design: slow and cold, fast and hot at the low supply, and the passives at the opposite extreme to the transistors. Each block's shortest bench was run once at these crossings, outside CI, on the schematic. The two oscillator range rows are also held at their crossings in sign-off (`vco_range_high_slow_cold`, `vco_range_low_fast_hot`).

| Case | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 °C | high |
| fast and hot, low supply | ff | 1.71 V | 125 °C | low |
| slow with low passives | ss | 1.71 V | 125 °C | low |
| fast with high passives | ff | 1.89 V | -40 °C | high |

The passive crossings are not corners of `signoff/sukvane.toml`. They were run from a temporary configuration, `build/crossings.toml`, which includes `signoff/sukvane.limits.toml`, copies the `[library]`, `[spice]` and `[[bench]]` entries of `signoff/sukvane.toml` and adds two corners, `ss_lowrc` and `ff_highrc`, with the values of the table. `signoff validate` accepts it, and it is not committed.

## Oscillator

The first three rows were run with the vco bench (`signoff sim signoff/sukvane.toml vco --corner ss --at temp=-40`, and `--corner ff --at temp=125 --at vdd=1.71`), and with the temporary configuration for the slow crossing with low passives, on the oscillator of commit 2ed1ce9. The last row was run on commit 3e3e5b0, whose oscillator circuits are those of 2ed1ce9, with `signoff sim build/crossings.toml vco --corner ff_highrc -j 1` and `SUKVANE_JOBS=1`. Every figure comes from the schematic.

| Case | f_low (MHz) | f_high (MHz) | Overlap (%) | Worst Kvco/f (1/V) | Hold margin (mV) | Result |
|---|---|---|---|---|---|---|
| slow and cold | 255.5 | 852.1 | 35.8 | 0.457 | 26 | range met, Kvco/f above 0.44 |
| fast and hot, low supply | 500.7 | 1208.4 | 37.5 | 0.212 | 236 | range met, Kvco/f below 0.22 |
| slow with low passives | 435.7 | 1008.7 | 30.1 | 0.176 | not finished | range met, Kvco/f below 0.22 |
| fast with high passives | 355.2 | 1187.9 | 34.2 | 0.402 | not measured | range met, Kvco/f inside 0.22 to 0.44 |

Kvco/f falls about 1.5 times across VDD/3 to 2VDD/3 at every corner, and the two process and temperature crossings differ by 2.15 to 1, more than the 2 to 1 that the 0.22 to 0.44 /V target allows (`doc/failures/vco-gain-spread.md`). At fast and hot with the low supply, the hold sweep at -40 °C stalled in ngspice's operating point (`doc/failures/vco-hold-sweep-stall.md`). Its hold margin of 236 mV comes from a later run of the bench at that crossing, in which two stalled decks were run again with a 0.3 V kick.

At fast with high passives, the sweep steps of every band lie between 0.259 and 0.402 /V, the search margin is 20.4 MHz, and search picks bands 3, 4 and 5 for 600, 700 and 800 MHz. No tuning deck stalled. The bench then stopped with an error, because it reads the corner's own supply and temperature from the locked limits file, which does not hold the added corner. It printed every range and gain figure first, but measured no hold margin, and signoff reports its rows as not measured. The same run also went through the `at` points of the crossing rows. At -40 °C it repeated the figures above, and at 1.71 V and 125 °C with high R and C it gave f_low 339.0 MHz, f_high 1012.1 MHz, an overlap of 34.4% and Kvco/f steps of 0.240 to 0.386 /V.

## Block decks

The slow and cold column and the pfd, pump and filter rows of the fast and hot column were run with `signoff sim signoff/sukvane.toml BENCH --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`, on the working tree of commits b8b4a06 to 1165f94. The filter rows of the passive crossings come from the same runs, with the temporary configuration. Every other figure comes from commit 3e3e5b0, with these commands, each run once with `-j 1` and its own `--out` folder under `build/`:

```
signoff sim signoff/sukvane.toml div --corner ff --at temp=125 --at vdd=1.71
signoff sim signoff/sukvane.toml range --corner ff --at temp=125 --at vdd=1.71
signoff sim build/crossings.toml div --corner ss_lowrc
signoff sim build/crossings.toml div --corner ff_highrc
signoff sim build/crossings.toml range --corner ss_lowrc
signoff sim build/crossings.toml range --corner ff_highrc
signoff sim build/crossings.toml pump --corner ss_lowrc
signoff sim build/crossings.toml pump --corner ff_highrc
signoff sim build/crossings.toml pfd --corner ss_lowrc
signoff sim build/crossings.toml pfd --corner ff_highrc
```

The pfd and div decks changed after commit 3e3e5b0 (commits 48c3e7a and 6a113f5), so these rows come from the earlier decks. Every figure comes from the schematic.

| Figure | ss, -40 °C | ff, 125 °C, 1.71 V | ss, 125 °C, low R and C | ff, -40 °C, high R and C |
|---|---|---|---|---|
| pfd: dead zone (ps) | 0 | 0 | 0 | 0 |
| pfd: dead-zone centre (ps) | -58.0 | -4.4 | -20.5 | 5.2 |
| pfd: fine output skew (ps) | 18.86 | 5.91 | 3.05 | 6.30 |
| pfd: reset gate to release (ps) | 444.6 | 300.8 | 448.4 | 242.3 |
| pfd: gain (µA) | 16.61 | 24.0 | 22.49 | 21.16 |
| pump: fine up / down at code 01 (µA) | 15.91 / 15.81 | 21.65 / 21.79 | 21.51 / 21.60 | 17.86 / 17.92 |
| pump: coarse up / down at code 01 (µA) | 38.71 / 39.52 | 53.93 / 53.54 | 51.87 / 52.89 | 45.86 / 44.74 |
| pump: coarse to fine ratio | 2.432 to 2.526 | 2.446 to 2.504 | 2.402 to 2.462 | 2.486 to 2.584 |
| pump: deviation over 0.5 to 1.3 V (%) | 10.26 | 5.19 | 8.27 | 3.89 |
| pump: Icp·R1 (V) | 0.276 | 0.279 | 0.277 | 0.311 |
| range: fine mode entered / left at duty (%) | 18.5 / 33.5 | 21.5 / 34.5 | 19.5 / 34.5 | 19.5 / 34.5 |
| div: highest working clock (MHz) | not run | none with the TSPC div4; 2406.6 with the static div4 | 1728.0 | 2612.7 |
| filter: R1 (kΩ), C1 (pF), C2 (pF) | 17.39, 27.60, 1.104 | 12.84, 21.96, 0.866 | 12.84, 21.96, 0.866 | 17.39, 27.60, 1.104 |

The pump currents are those at 0.9 V, and Icp·R1 is the mean of the fine up and down currents at code 01 times the filter's R1 at the same case. The range deck's ripple was 36.0 mV at fast and hot, 35.6 mV at slow with low passives and 24.2 mV at fast with high passives, under the 50 mV of the plan. The highest working clock is the least over the ratios 6, 7 and 8 (ratio 6 in both runs), and at the passive crossings it lies well above the top band's f_high in the oscillator table (1008.7 and 1187.9 MHz).

At slow and cold, the coarse pump's up current leaves its ±10% window at 0.5 V (10.26% at code 00), listed as `cp_coarse-window-cold` (`doc/failures/pump-coarse-window-cold.md`). At slow with low passives the same current is again the worst copy, at 8.27%. At fast and hot with the low supply, div4 divides fb by two instead of four at the deck's first clock of 400 MHz, so the deck stopped there at every ratio and gave no highest working clock. div4 now uses static kit flops, and the bisecting deck then counted right up to 2406.6 MHz at that crossing (`doc/failures/div4-state-loss-fast-hot.md`). The range detector enters fine mode at 21.5% duty at that crossing, 2 points above its 19.5% at tt, ss and ff, and leaves it at 34.5%, which is taken as near the plan's 20% and 35%. Icp·R1 is 12% higher at fast with high passives than at slow and cold, mostly from the 1.89 V supply, inside the 1.15 that the bandwidth budget gives it. Every other figure held.

## Settled band plates

The band-capacitor plates got a DC path (`doc/failures/vco-floating-plates.md`), and the following runs were made on that oscillator, on the schematic, with `make crossing-div`, `make crossing-hold` and the vco bench at both crossings (`signoff sim signoff/sukvane.toml vco --corner ss` and `--corner ff`, which also run the crossing rows' points).

| Case | f_low (MHz) | f_high (MHz) | Search margin, 600 / 700 / 800 MHz (%) | Least Kvco/f over the window (1/V) | Hold margin (mV) |
|---|---|---|---|---|---|
| slow and cold | 255.5 | 863.8 | 4.72 / 1.85 / 4.22 | 0.199 | at the ss corner, 39 |
| fast and hot, low supply | 500.7 | 1216.0 | 6.49 / 6.69 / 7.38 | 0.195 | at the ff corner's 1.71 V, 225 |
| slow with low passives | 435.7 | 1018.0 | 6.14 / 4.43 / 2.03 | 0.157 | 141 |
| fast with high passives | 355.2 | 1199.8 | 3.64 / 3.83 / 3.90 | 0.257 | -89 |

The hold margin of the ss and ff corners covers both temperature ends at 1.71 V, so the two process and temperature crossings need no hold run of their own. At fast with high passives and 1.89 V, search at -40 °C takes band 5 for 800 MHz, which needs 1.389 V at 125 °C, outside the window (`hold-passive-crossing` in `signoff/pending`). The ring slows by 10 to 13% from -40 to 125 °C in its fast bands at ff and 1.89 V (`doc/failures/vco-hold-margin.md`), and the high passives push the lock point higher still.

The div deck at slow and cold (`make crossing-div`) counted every ratio right up to 1477.5 MHz (ratio 6, and 2292 MHz for 7 and 8), well above that case's f_high of 863.8 MHz.

The model bench ran at both crossings (`make crossing-model`). Every lock point met its rows there.

| Case | Fine bandwidth (MHz) | Fine phase margin (°) | Coarse bandwidth (MHz) | Lock time (µs) |
|---|---|---|---|---|
| slow and cold | 1.658 to 2.577 | 66.30 to 67.54 | 3.976 to 6.295 | 1.90 to 2.36 |
| fast and hot, low supply | 2.409 to 3.640 | 64.68 to 67.13 | 5.358 to 8.644 | 0.88 to 1.11 |

The figures cover N = 6, 7 and 8 at the case's own temperature and after it moves to the other end of -40 to 125 °C.

The band change from band 0 to band 7, read over 64 periods as the count window opens (3.52 µs after the change) and again 500 ns later, at reltol 1e-4 and a 20 ps step (`make band-change`):

| Case | Band change (%) | No change (%) |
|---|---|---|
| ss, -40 °C | 0.0000 | -0.0000 |
| ss, 125 °C | 0.0001 | 0.0001 |
| ff, -40 °C | -0.0001 | 0.0001 |
| ff, 125 °C | -0.0007 | -0.0002 |

## Phase converter

The converter deck ran at both process and temperature crossings with 30 mismatch samples and once without mismatch (`make crossing-converter`, that is `signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40 --samples 30` and `--corner ff --at temp=125 --at vdd=1.71`), on the converter with native followers of commit 9d51db9, from the schematic.

| Case | Duty error without mismatch (%) | Edge spread, rise / fall (ps sigma) |
|---|---|---|
| slow and cold | -1.10 | not computed: 2 of 30 samples lost their edges |
| fast and hot, low supply | +0.08 | 3.93 / 4.68 |

At the slow and cold crossing the duty error is just outside the ±1% row, and in the failing sample 12 (rerun in an exploratory deck with its internal nodes saved) the follower's output swung only 0.22 V, between 1.34 and 1.56 V, against the input's 0.83 V, where it swings about 0.67 V at the three sign-off corners, so its tail does not pull the coupling node down in time (`converter-slow-cold` in `signoff/pending`). The fast and hot crossing meets the duty row and misses the edge-spread row, as the sign-off corners do (`doc/failures/converter-mismatch.md`). The nfet-pair converter before it gave -3.70% with 3 of 30 samples losing a rising edge at the slow and cold crossing, and -1.02% with 33.9 / 19.4 ps at the fast and hot one.

With the power-down input and 3 x 3 coupling capacitors (commit 2ec253f), the slow and cold crossing was run again with `signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40`. Every one of the 30 samples keeps both edges, the duty error without mismatch is -0.85%, and the edges spread by 11.45 ps rising and 9.42 ps falling. The two samples that lost their edges before had settled with bias_gen's beta multiplier near zero current (nbias 0.60 and 0.63 V), not with a slow follower. The deck now starts nbias at 0.78 V as the loop decks do, and bias_gen's start-up stays listed (`bias-start-cold` in `signoff/pending`, `doc/failures/converter-slow-cold.md`). The fast and hot crossing was not rerun with this converter.

## Sixteen bands

The vco bench ran the four-bit ladder at both process and temperature crossings (`signoff sim signoff/sukvane.toml vco --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`) on commit 154220b, before the second tuned follower and the wider coupling capacitors, from the schematic.

| Case | f_low (MHz) | f_high (MHz) | Steps (%) | Ranges (%) | Worst search margin (%) |
|---|---|---|---|---|---|
| slow and cold | 253.5 | 850.3 | 3.5 to 11.2 | 20.4 to 23.6 | 2.76 |
| fast and hot, low supply | 502.7 | 1191.3 | 3.3 to 5.8 | 15.9 to 16.9 | 6.23 |

The hold at fast with high passives and 1.89 V was run with the vco bench's own hold search on the second tuned follower (commit a38c0f8, vco_ctrl into 140 kohm) through a deck of the same tuning decks (`scripts/vco_drift.py`), not through `make crossing-hold`: search at -40 °C takes band 5 for 800 MHz, which needs 1.260 V at 125 °C, a margin of 40 mV against -89 mV before. The hold at 1.71 V there and the slow crossing with low passives were not rerun (`hold-passive-crossing` in `signoff/pending`).

## Hold at the passive crossings

`make crossing-hold` ran the vco bench at both passive crossings on the sixteen-band ring with the present converter, from the schematic. The runs started from the tree of commit fb203fc. The later commits that landed while they ran change only the tuning decks' solver (KLU, which gave the same frequencies to 1.4e-8) and the order in which the hold searches run, and no circuit.

| Crossing | f_low (MHz) | f_high (MHz) | Worst search margin (%) | Least Kvco/f over the window (1/V) | Hold margin (mV) |
|---|---|---|---|---|---|
| ss, 1.71 V, 125 °C, low R and C | 440.0 | 1029.6 | 5.24 | 0.164 | 164 |
| ff, 1.89 V, -40 °C, high R and C | 349.3 | 1179.2 | 10.44 | 0.272 | 174 |

At ss with low passives the least margin is band 7 for 600 MHz, which search takes at -40 °C and which needs 0.664 V at 125 °C, both at 1.71 V. At ff with high passives it is band 13 for 800 MHz, which a one-count error takes at 125 °C and 1.89 V and which needs 0.674 V at -40 °C. Both margins are well above 0 mV, against -89 mV on the three-bit ring and 40 mV in the `scripts/vco_drift.py` run above, so the hold holds at both passive crossings. The least Kvco/f of 0.164 /V at ss with low passives lies in the top step of band 15, as at ss (`doc/failures/vco-gain-window-top.md`); no row holds the window's gain at a crossing.

## Extracted ring

The ring core is now drawn, and every bench of `signoff/sukvane.toml` that reaches it simulates the extracted ring with the other blocks on their schematics. The vco bench ran at both process and temperature crossings as the crossing points of the ss and ff runs (`signoff sim signoff/sukvane.toml vco --corner ss -j 1`, and `--corner ff --at temp=125 --at vdd=1.71 -j 1`), and `make crossing-hold` ran it at both passive crossings, each corner of `build/crossings.toml` run on its own with `SUKVANE_JOBS=2`. Every run was on commit 98c688a.

| Case | f_low (MHz) | f_high (MHz) | Worst search margin (%) | Least Kvco/f over the window (1/V) | Hold margin (mV) |
|---|---|---|---|---|---|
| slow and cold | 243.0 | 932.9 | not run | not run | at the ss corner, 127 |
| fast and hot, low supply | 459.6 | 1204.1 | not run | not run | at the ff corner's 1.71 V, 60 or more |
| slow with low passives | 401.6 | 1008.4 | 3.87 | 0.131 | none, search fails at -40 °C |
| fast with high passives | 332.3 | 1268.4 | 7.98 | 0.260 | 39 |

At the process and temperature crossings the bench tunes only bands 0 and 15, for the two range rows, and both rows hold. The hold margins of the ss and ff corners cover both temperature ends at 1.71 V.

At ss with low passives, search at 125 °C takes bands 7, 10 and 12 for 600, 700 and 800 MHz with 3.87% or more of margin. At -40 °C and 1.71 V, search takes band 8 for 600 MHz, whose range between VDD/3 and 2VDD/3 is 564.7 to 628.4 MHz. Its gain of 63.7 MHz over that span asks for a pump scale of 1.87 (0.198 times 600 MHz over the gain), past the largest code's 1.5 with its 15% allowance, so the logic raises cal_fail and the bench stops without a hold figure. Every band's range there is 8.9 to 11.7% of its frequency, against 13.3 to 15.6% at 125 °C and 17.7 to 20.9% at the ss corner. This is the gain spread of `vco-gain-crossings` at a crossing that adds low passives to the slow and cold case (`doc/failures/cal-fail-slow-cold-low-passives.md`), listed as `cal-fail-slow-cold-low-passives` in `signoff/pending`.

At ff with high passives the least margin is 39 mV, where search at -40 °C and 1.89 V takes band 11 for 800 MHz, which needs 1.261 V at 125 °C. That is inside the window and 1 mV under the 40 mV design target, which no row holds at a crossing. The figures come from the run's point at -40 °C, which is the crossing itself; the run of the crossing corner was stopped once that point had ended.

## Not run

The transistor loop is not run at any crossing, and neither is the phases bench, whose band and vctrl are recorded for the three sign-off corners only.
