# Crossings of process, supply and temperature

The sign-off corners pair the slow process with the hot end and the fast process with the cold end. The specification's ranges also allow the crossings where process and temperature add for this design: slow and cold, fast and hot at the low supply, and the passives at the opposite extreme to the transistors. Each block's shortest bench was run once at these crossings, outside CI, on the schematic. The two oscillator range rows are also held at their crossings in sign-off (`vco_range_high_slow_cold`, `vco_range_low_fast_hot`).

| Case | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 °C | high |
| fast and hot, low supply | ff | 1.71 V | 125 °C | low |
| slow with low passives | ss | 1.71 V | 125 °C | low |
| fast with high passives | ff | 1.89 V | -40 °C | high |

## Oscillator

Run with the vco bench (`signoff sim signoff/sukvane.toml vco --corner ss --at temp=-40`, and `--corner ff --at temp=125 --at vdd=1.71`), and with a temporary configuration that adds the two passive crossings as corners, on the oscillator of commit 2ed1ce9.

| Case | f_low (MHz) | f_high (MHz) | Overlap (%) | Worst Kvco/f (1/V) | Hold margin (mV) | Result |
|---|---|---|---|---|---|---|
| slow and cold | 255.5 | 852.1 | 35.8 | 0.457 | 26 | range met, Kvco/f above 0.44 |
| fast and hot, low supply | 500.7 | 1208.4 | 37.5 | 0.212 | 236 | range met, Kvco/f below 0.22 |
| slow with low passives | 435.7 | 1008.7 | 30.1 | 0.176 | not finished | range met, Kvco/f below 0.22 |
| fast with high passives | not finished | | | | | stopped before it ended |

Kvco/f falls about 1.5 times across VDD/3 to 2VDD/3 at every corner, and the two process and temperature crossings differ by 2.15 to 1, more than the 2 to 1 that the 0.22 to 0.44 /V target allows (`doc/failures/vco-gain-spread.md`). At fast and hot with the low supply, the hold sweep at -40 °C stalled in ngspice's operating point (`doc/failures/vco-hold-sweep-stall.md`). Its hold margin of 236 mV comes from a later run of the bench at that crossing, in which two stalled decks were run again with a 0.3 V kick.

## Block decks

Run with `signoff sim signoff/sukvane.toml BENCH --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`, on the working tree of commits b8b4a06 to 1165f94. The filter deck was also run with passives against transistors.

| Figure | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|
| pfd: dead zone (ps) | 0 | 0 |
| pfd: dead-zone centre (ps) | -58.0 | -4.4 |
| pfd: fine output skew (ps) | 18.86 | 5.91 |
| pfd: reset gate to release (ps) | 444.6 | 300.8 |
| pfd: gain (µA) | 16.61 | 24.0 |
| pump: fine up / down at code 01 (µA) | 15.91 / 15.81 | 21.65 / 21.79 |
| pump: coarse up / down at code 01 (µA) | 38.71 / 39.52 | 53.93 / 53.54 |
| pump: coarse to fine ratio | 2.432 to 2.526 | 2.446 to 2.504 |
| pump: deviation over 0.5 to 1.3 V (%) | 10.26 | 5.19 |
| pump: Icp·R1 (V) | 0.276 | 0.279 |
| range: fine mode entered / left at duty (%) | 18.5 / 33.5 | not run |
| filter: R1 (kΩ), C1 (pF), C2 (pF) | 17.39, 27.60, 1.104 | 12.84, 21.96, 0.866 |

With passives against transistors, the filter gave 12.84 kΩ, 21.96 pF and 0.866 pF (ss transistors, low R and C) and 17.39 kΩ, 27.60 pF and 1.104 pF (ff transistors, high R and C).

At slow and cold, the coarse pump's up current leaves its ±10% window at 0.5 V (10.26% at code 00), listed as `cp_coarse-window-cold` (`doc/failures/pump-coarse-window-cold.md`). Every other figure held.

## Not run

The divider deck was run at tt and ss only, the range deck was not run at fast and hot with the low supply, and the pump, pfd and range decks were not run with passives against transistors. These runs are listed as `crossing-runs` in `signoff/pending`. The transistor loop and the model were not run at the crossings.
