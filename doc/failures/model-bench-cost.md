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

## Block decks and tuning cut to what the figures read

In the clean-clone CI run of commit 03c052d the bench took 33.7, 28.2 and 33.9 processor-minutes at tt, ss and ff, on a machine loaded with about twice as many ngspice runs as processors. At tt the block decks took 13.6, the preset levels of 11 bands 9.2 and the chosen bands 10.9. Each deck now runs only what a figure reads.

- The pfd deck runs two lead cycles, the eight offsets of 100 ps and more either way and one cycle at 0 ps, 11 cycles in place of 27. The dead zone and the gain are fitted to the outer branches alone (`sukvane/deadzone.py`) and the pulses are read at 0 ps, so the 16 offsets between were printed and never read.
- The range deck holds each duty step for 600 ns in place of 1 us, which is 2.9 time constants at the slowest corner (205 ns at ss), and sweeps 24 to 15% down and 30 to 39% up in place of 26 to 12% and 28 to 42%. The preset lasts 600 ns and the 50% step for the ripple keeps its 1 us. The deck lasts 13.6 us in place of 32 us.
- The div deck runs its 400 MHz check at the first ratio only. Every probe after it is the same as before, because the later ratios started their bisection from the previous ratio's bracket already.
- The bands that only a one-count error reaches were tuned only with `--record` for a while, which left out bands 13 and 14 at tt. A later commit tunes them in every run again, because the bench must evaluate every band that a one-count error can choose, and the run cache (`sukvane/runcache.py`) takes back more than they cost.
- The chosen bands leave out the top of the window (1.3 V) at the corner's temperature. Search puts every lock point there between the preset levels, and the top point shapes the curve only above the point below it.

The pump deck (569 time points, 86 s of ngspice time in the run below) was left as it is. It reads the currents at 0.5 and 1.3 V that only the pump bench's own figures use.

### Figures before and after

Before is the CI run of commit 03c052d. After is a `signoff sim` run of each bench from the working tree that became commit e0816cc, with the same decks. Every figure is from the schematic.

| Deck | Figure | tt before | tt after | Extreme | Before | After |
|---|---|---|---|---|---|---|
| pfd | reset_gate_to_release_ps | 321.069 | 320.87 | ff | 244.142 | 244.02 |
| pfd | fine_pulse_ps | 153.258 | 154.25 | ff | 92.137 | 93.23 |
| pfd | fine_skew_ps | 3.072 | 2.928 | ff | 6.454 | 5.733 |
| pfd | dead_zone_ps | 0 | 0 | ff | 0 | 0 |
| pfd | dead_zone_centre_ps | -3.900 | -3.957 | ff | 5.058 | 5.555 |
| pfd | pfd_gain_ua | 22.521 | 22.526 | ff | 28.323 | 28.403 |
| range | enter_fine_pct | 19.5 | 19.5 | ss | 19.5 | 19.5 |
| range | leave_fine_pct | 34.5 | 34.5 | ss | 34.5 | 34.5 |
| range | ripple_mv | 28.699 | 28.834 | ss | 21.557 | 21.578 |
| range | preset_ok | 1 | 1 | ss | 1 | 1 |
| div | max_clock_n6_mhz | 2182.9 | 2182.9 | ff | 2653.3 | 2653.3 |
| div | max_clock_n7_mhz | 3071.5 | 3071.5 | ff | 3386.4 | 3386.4 |
| div | max_clock_n8_mhz | 3071.5 | 3071.5 | ff | 3386.4 | 3386.4 |

The fine skew is the largest over every edge, so fewer cycles can only lower it. The fine pulse at 0 ps now follows a cycle at -100 ps in place of -5 ps and grew by about 1 ps. The model reads the reset delay, the gain and the dead zone. At ss, in the model bench run below, the gain fell from 16.973 to 16.878 uA (-0.56%), the reset delay from 448.510 to 448.348 ps and the dead-zone centre moved from -17.810 to -19.495 ps. The lower branch read exactly the same charges as before, and the upper one read up to 1.3% more at +100 ps and 0.3% more at +200 ps, so a cycle still carries some of several cycles before it, and in the old schedule the upper branch followed eight cycles of small positive offsets. Two cycles at +40 and +80 ps ahead of +100 ps (13 cycles) brought the gain at ss only to 16.919 uA (-0.32%), so they were not kept.

| Deck | Time points before | Time points after |
|---|---|---|
| pfd (tt and ff) | 22715 | 9505 |
| range, tt | 114015 | 48576 |
| range, ss | 110263 | 47002 |
| div, tt | 34835 | 27278 |
| div, ff | 33424 | 25559 |

### What did not work

The lock figures were recomputed from the CI run's own curves (loop parameters and the decks at the other temperatures of commit 03c052d) with points left out, to see which points the figures need.

- A point every 0.2 V at the corner's temperature moved fine_bw_mhz by up to 8.5% (ss, N = 7, 2.489 to 2.700), because the preset levels at 1.71 V sit 0.045 V from the grid and the curve bends between them.
- Three points (0.5, 0.9 and 1.3 V) at the other temperatures moved fine_bw_mhz by up to 10.5% (ss to -40 °C, N = 8, 2.798 to 2.505), and four points (0.5, 0.7, 1.1 and 1.3 V) by up to 4.5%. Dropping only 0.5 V there moved it by 1.3% (tt to -40 °C, N = 8, lock at 0.844 V). The lock points at the other temperatures lay between 0.83 and 1.24 V, so all five points stay.
- Dropping both window ends at the corner's temperature left every lock figure of those curves unchanged. In a real run it did not, because the stepped sweep then started at 0.7 V, and every later point settled from a different step. The points at 0.7 and 0.8 V read up to 0.16% and 0.07% higher (band 12 at tt), and fine_bw_mhz at N = 8 fell from 2.588 to 2.530 (-2.2%) because Kvco/f at 0.856 V fell from 0.342 to 0.334. The bottom point was put back. This shows that a point of the stepped sweep in `sukvane/vco_curve.py` still carries about 0.1% of the step before it, which is worth about 2% of Kvco between points 0.1 V apart.

### Runs

Each run is `SUKVANE_JOBS=2 signoff sim signoff/sukvane.toml model --corner CORNER -j 1` on the schematic, with the bench of commit 76ca986 at tt and ss and of commit a457694 at ff (which changed only tests and one printed line), while other jobs kept the load average at 4 to 6 on eight processors. The first tt run, with both window ends left out (commit e0816cc), took 7.1, 7.0 and 11.0 processor-minutes for the three parts at a load of about 6, so the same work varied by up to 40% between runs.

| Corner | Block decks | Preset levels | Chosen bands | cpu_min | Wall | CI run of 03c052d |
|---|---|---|---|---|---|---|
| tt | 6.9 | 5.4 (9 bands) | 6.6 | 19.0 | 691 s | 33.7 (13.6, 9.2 with 11 bands, 10.9) |
| ss | 4.8 | 2.8 (7 bands) | 5.0 | 12.7 | 475 s | 28.2 (13.0, 5.5 with 7 bands, 9.6) |
| ff | 5.3 | 5.9 (9 bands) | 7.3 | 18.5 | 723 s | 33.9 (14.9, 8.9 with 9 bands, 10.1) |

The searches chose the same bands and codes as in the CI run at every corner. Every lock time, coarse bandwidth, coarse phase margin, lock vctrl and Kvco/f equals the CI run's, and dead_zone_ps (0.00), range_tau_ns (158.4, 204.9 and 119.4) and div_margin_mhz (1091.0, 874.3 and 1195.8) are unchanged. Only the fine-path figures follow the pfd gain.

| Corner | fine_bw_mhz | fine_pm_deg |
|---|---|---|
| tt | five of nine 0.001 MHz higher | unchanged |
| ss | 0.5 to 0.6% lower (2.120 to 2.109 at N = 6, 3.047 to 3.029 at N = 7 moved to -40 °C) | within 0.02 deg |
| ff | 0.2 to 0.3% higher (2.933 to 2.940 at N = 7, 2.022 to 2.027 at N = 8 moved to 125 °C) | within 0.03 deg |

The bench is still up to about twice the 10 processor-minutes a corner that it was meant to keep, and at tt and ff, where the one-count error bands and the second temperature add work, the most. The tuning decks take about 1 s of processor time for each nanosecond they simulate, and a band at the preset levels (44 ns) costs as much as the whole pfd deck. The points that remain are those the figures need, as the section above shows, so a further cut would have to shorten the stepped sweep itself (its 20 ns first hold and 12 ns a point) or run several bands in one transient to share the ring's start-up. Both are in `sukvane/vco_curve.py`, and the residue of about 0.1% that a point carries from the step before it would have to be checked against any shorter hold.
