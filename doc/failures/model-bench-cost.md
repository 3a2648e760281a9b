# Model bench processor time

The model bench (`python3 -m sukvane.benches.model`) runs the pump, pfd, range, div and filter decks and the range detector's step, tunes all eight bands at the three preset levels, and runs band search for N = 6, 7 and 8. It then tunes the chosen bands across the tuning window at the corner's temperature and at the other end of -40 to 125 °C, and prints the figures of every lock point. The planted fault `fine_pump_base_copied` runs it again at tt, ss and ff in every CI, so its processor time counts twice. At its end the bench prints `cpu_min`, the user and system time of its child processes in minutes. Two plain lines give the split between the block decks with the preset levels and the tuning of the chosen bands.

## Seen

With the stepped tuning sweep of commit 72ba9d4 already in place, the bench of commit c98be9a used 8.2 and 9.5 processor-minutes in two runs at tt and 8.5 at ff. In the 8.2-minute run the block decks and the preset levels took 5.3 minutes and the tuning of the chosen bands 2.9.

## Cause

After search the bench started every tuning deck of the chosen bands at once, whatever `SUKVANE_JOBS` said. At tt that was nine ngspice processes (three at the corner's temperature and three at each other end) on an eight-processor machine that other runs shared. Each deck at another temperature also held the full grid of the corner's temperature, a point every 0.1 V and the three preset levels (9 points at 1.8 V, 12 at 1.71 and 1.89 V). No search runs at the other temperature, and only the lock points read that curve.

## Fix

- At another temperature the chosen bands are tuned every 0.2 V from 0.5 to 1.3 V (five points). At the corner's own temperature they keep a point every 0.1 V and the preset levels, so the figures there are unchanged.
- The tuning decks run at most `SUKVANE_JOBS` at once (3 by default), as the block decks do.
- The range deck, the longest, starts first. This shortens the wall time only.
- The `--step` option and its transistor step are removed, because the loop bench now makes the step comparison.

Every block deck still runs, because the loop parameters read all of them. The div deck's highest clock fills `divider_max_hz`, which `model/params.py` requires, and the divider margin. The block decks and the preset levels now take about 80% of the bench's processor time.

The figures at the corner's temperature were equal before and after, at tt and ff. The figures after the temperature moves changed by the amounts below.

| Figure | Largest change at tt | Largest change at ff |
|---|---|---|
| fine_bw_mhz | -0.36% (N = 8, 27 to -40 °C, 2.764 to 2.754) | -0.49% (N = 6, -40 to 125 °C, 2.243 to 2.232) |
| fine_pm_deg | -0.01 deg | -0.06 deg |
| coarse_bw_mhz | -0.38% (N = 8, 27 to -40 °C, 6.240 to 6.216) | -0.63% (N = 6, -40 to 125 °C, 4.764 to 4.734) |
| lock_time_us | one 10 ns cycle (N = 7, 27 to 125 °C, 1.500 to 1.510) | none |

## Runs

Every run used the schematic with `SUKVANE_JOBS=3 signoff sim signoff/sukvane.toml model --corner CORNER -j 1`. The runs before the change used the bench of commit c98be9a from a temporary copy of the configuration, with a `cpu_min` line added, and in two of them the same split lines. Other jobs shared the machine, at load averages of 4 to 11, so one bench varied by up to 1.4 processor-minutes between runs. Both versions ran on one working tree, whose search and loop model held uncommitted changes, so the figures compare the two benches and do not describe a commit.

| Bench | Corner | cpu_min | Block decks and presets | Chosen bands |
|---|---|---|---|---|
| before | tt | 8.2 | 5.3 | 2.9 |
| before | tt | 9.5 | not split | not split |
| before | ff | 8.5 | 6.9 | 1.6 |
| after | tt | 7.1 | 5.6 | 1.5 |
| after | tt | 6.7 | not split | not split |
| after | ss | 7.0 | 5.8 | 1.2 |
| after | ff | 7.1 | 6.0 | 1.1 |
| after, ss at -40 °C | ss | 6.7 | not split | not split |
| after, ff at 125 °C and 1.71 V | ff | 6.0 | not split | not split |

The last two rows come from `--at temp=-40` and `--at temp=125 --at vdd=1.71`, where the temperature moves go to 125 °C and to -40 °C.

## Sixteen bands

With sixteen bands the bench no longer tunes every band at the preset levels. `sukvane/search_tuning.py` runs the logic's search for 600, 700 and 800 MHz on the floor counts of simulated points, and simulates a band, one transient at all three preset levels, only when a search asks for it. Each search is then replayed with every one of its counts moved by one either way, and the bands those searches ask for are simulated too. The fastest band is tuned at the preset levels for the divider margin. The model's own search, which counts with the preset's settling, tunes any further band it asks for. The parameter set carries only these bands and names them in `tuned_bands` and `tuning`, and the model raises if it is asked to run a band that was not tuned.

The bench still stayed far above the 10 processor-minutes a corner that it was meant to keep. The block decks alone took 11 to 12 processor-minutes in these runs, against about 5.5 for the block decks and all eight presets in the runs above, so the machine's load (a load average of about 9 on eight processors, from other work) is likely to have inflated every figure. The tuning that this change touches took 6.8 processor-minutes at tt for 11 bands, about 37 s a band, where all sixteen would have taken about 9.9 at the same rate.

| Corner | Bands tuned at the preset levels | Block decks | Preset levels | Chosen bands | cpu_min | Wall |
|---|---|---|---|---|---|---|
| tt, 27 °C | 11 (4, 6 to 15) | 11.9 | 6.8 | 7.7 | 26.3 | 920 s |
| ss, 125 °C | 6 (8, 11 to 15) | 11.2 | 3.0 | 4.3 | 18.6 | 792 s |
| ff, -40 °C | 10 (0 to 8, 15) | 10.2 | 4.0 | 5.3 | 19.5 | 850 s |

Every run is `signoff sim signoff/sukvane.toml model --corner CORNER -j 2` on the schematic, with `SUKVANE_JOBS` at its default of 3 at tt and at 2 at ss and ff. The model bench's code was that of commit 63d2371 in all three (later commits until 54c5a6a changed only the logic and tests), and the runs wrote the parameter sets in `tests/cases/`. Commit 54c5a6a then added the bands that the model's own search reaches with one count moved, which these runs did not yet tune. The searches at tt ask for many bands because 600, 700 and 800 MHz take different paths from band 8, and no one-count error there moved a search to another band. Further savings would have to come from the block decks, which every lock figure reads, or from the chosen bands' runs at the other end of the temperature range.
