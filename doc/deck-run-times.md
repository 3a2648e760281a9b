# Block deck run times

The `model` and `step` benches run four block decks at tt, ss and ff through `run_deck` in `sukvane/decks.py`: the charge pump (`benches/pump.sp`), the phase detectors (`benches/pfd.sp`), the range detector (`benches/range.sp`) and the dividers (`benches/div.sp`). Each deck is followed by its post script in `sukvane/benches/`. The pump, pfd and div decks were shortened to under half of their former ngspice time, with every figure moving by no more than its resolution. The range deck is unchanged.

The times are single-thread ngspice CPU times on this machine, read from the `Total analysis time` line that ngspice writes to each run's `run.log`. The div deck runs ngspice once per clock, so its time is the sum of that line over its runs. Other jobs shared the machine's eight cores during every run, and the time of one point varied by up to about 25% between runs of the same deck, so the number of time points (data rows) is given as a measure of the work that does not depend on the load.

## Run times

| Deck | Corner | Before (s) | After (s) | After/before | Points before | Points after |
|---|---|---|---|---|---|---|
| pump | tt | 259 | 76 | 0.30 | 1854 | 569 |
| pump | ss | 269 | 81 | 0.30 | 1824 | 559 |
| pump | ff | 292 | 91 | 0.31 | 1874 | 569 |
| pfd | tt | 364 | 135 | 0.37 | 57851 | 22715 |
| pfd | ss | 324 | 137 | 0.42 | 57851 | 22715 |
| pfd | ff | 310 | 144 | 0.46 | 57851 | 22715 |
| range | tt | 313 | unchanged | | 114015 | |
| div | tt | 471 | 184 | 0.39 | 85578 | 34776 |
| div | ss | 432 | 169 | 0.39 | 82552 | 36915 |
| div | ff | 726 | 227 | 0.31 | 94796 | 33329 |

## Changes

### Pump deck

With 26 pump copies, the operating point failed its direct Newton iterations and fell back to dynamic gmin stepping, about 900 iterations in all and two thirds of the run at tt. The deck now gives a `.nodeset` for each copy's steering nodes (`dummy`, `up` and `dn` at the copy's level) and for both references' resistor chains, as the pfd deck already did. The operating point then converges directly in about 30 iterations.

The largest time step is 1 ns instead of 0.1 ns. The 50 pF loads integrate the pulse current, and every pulse edge is a breakpoint of the sources, so each current stays within 0.05% of the 0.1 ns run at tt. The post script and its inputs are unchanged.

### Phase detector deck

The deck now gives two lead cycles at zero offset and then one cycle at each of the 25 offsets, where it gave six lead cycles and two cycles at each offset. Only the first cycle after the operating point differs from the rest (a fine pulse of 167 ps against 154 ps at tt). With two cycles at each offset, the first cycle's charge curve gave a dead-zone centre within 0.3 ps and a gain within 0.7% of the second's at all three corners, so the settling cycle was dropped. The largest time step is 12.5 ps instead of 10 ps. The reference period stays 10 ns, the 100 MHz of the loop.

The post script reads the schedule from `LEAD_CYCLES` and `REPEAT` in `sukvane/benches/pfd.py`, which are now 2 and 1. `tests/test_pfd_bench.py` checks the schedule and the figures of a synthetic detector with a known answer, the shorter pulse and larger skew in both orders, and two garbled inputs that must fail.

### Divider deck

Each ratio runs 400 MHz and then bisects the grid of 1 GHz × 1.05^k (k = 0 to 26, 1 to 3.56 GHz) for the highest clock that counts right, where it rose from 1 GHz in 20% steps and then in 5% steps. The last two probes are one grid step apart, so the resolution stays 5%, but the grid points differ from the old sweep's. A ratio first tries the previous ratio's bracket, because the ratios share one divider. A ratio took three to six runs below, where the rising sweep took eight to twelve. The 700 MHz run of the old sweep is no longer made, so 400 MHz is the only clock below the bisection's grid.

Bisection trusts the deck's own miss count, so the count was made at least as strict as the post script's edge-by-edge check. A run is now also a miss if the clock, feedback or fb4 loses full swing (20% to 80% of vdd), or if the clocks between the first and last late feedback rise are not exactly the ratio times the periods between them. The post script is unchanged, and it still fails a sweep whose first miss is more than 5% above its highest working clock.

### Range detector deck

The range deck is unchanged, because no shorter form was found that keeps its thresholds exactly. At tt the 19% step ends with the filtered node about 1 mV above thr20 (0.3588 V against 0.3579 V), so fine mode is entered only near the end of that 1 µs step. A trial with a 10 ns largest step instead of 1 ns already moved `enter_fine_pct` from 19.5 to 18.5 and `ripple_mv` from 28.7 to 30.2, and took as long (329 s against 313 s), since the 100 ps pulse edges set the steps. Shorter duty steps would leave more of the previous step on the filtered node and move the same decision.

## Figures

Times must stay within 1 ps or 2% (whichever is larger), currents and ratios within 1%, the range thresholds exactly, and each `max_clock_*_mhz` within one step of its sweep.

| pump figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fine_up_ua | 19.3898 | 19.3899 | 15.9429 | 15.9431 | 24.1166 | 24.1161 |
| fine_dn_ua | 19.4919 | 19.4918 | 15.9955 | 15.9975 | 24.2145 | 24.2141 |
| coarse_up_ua | 48.4163 | 48.4163 | 38.5558 | 38.5659 | 61.6546 | 61.6542 |
| coarse_dn_ua | 48.5691 | 48.5688 | 38.9161 | 38.9245 | 60.8855 | 60.885 |
| fine_off_ua | 0.0103532 | 0.0103543 | 0.00988638 | 0.00986173 | 0.00990579 | 0.00990556 |
| coarse_off_ua | 0.0268448 | 0.0268582 | 0.0265011 | 0.026591 | 0.0244615 | 0.024465 |
| fine_leak_ua | 3.2252e-09 | -1.81194e-06 | 3.52022e-05 | 7.60112e-05 | -1.79449e-07 | 4.3053e-06 |
| r1_kohm | 15.1312 | 15.1312 | 17.3607 | 17.3607 | 12.862 | 12.862 |
| icp_r1_v | 0.294164 | 0.294164 | 0.277236 | 0.277255 | 0.310816 | 0.31081 |
| ratio_min | 2.4815 | 2.4815 | 2.4076 | 2.4082 | 2.5066 | 2.5066 |
| ratio_max | 2.5084 | 2.5084 | 2.4459 | 2.4462 | 2.5694 | 2.5695 |
| window_dev_pct | 4.6234 | 4.6239 | 8.7305 | 8.744 | 3.572 | 3.5644 |
| up_dn_mismatch_pct | 1.5218 | 1.5217 | 2.1706 | 2.1653 | 2.4233 | 2.4236 |

| pfd figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| reset_gate_to_release_ps | 321.092 | 321.069 | 448.36 | 448.51 | 242.34 | 244.142 |
| fine_pulse_ps | 153.685 | 153.258 | 263.217 | 263.221 | 92.377 | 92.137 |
| fine_skew_ps | 3.008 | 3.072 | 3.048 | 3.149 | 6.308 | 6.454 |
| dead_zone_ps | 0 | 0 | 0 | 0 | 0 | 0 |
| dead_zone_centre_ps | -3.879 | -3.9 | -18.291 | -17.81 | 4.739 | 5.058 |
| pfd_gain_ua | 22.369 | 22.521 | 16.863 | 16.973 | 28.32 | 28.323 |

| range figure | tt |
|---|---|
| enter_fine_pct | 19.5 |
| leave_fine_pct | 34.5 |
| ripple_mv | 28.6994 |
| preset_ok | 1 |

| div figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| max_clock_mhz | 2177.3 | 2182.9 | 1728 | 1710.3 | 2612.7 | 2653.3 |
| max_clock_n6_mhz | 2177.3 | 2182.9 | 1728 | 1710.3 | 2612.7 | 2653.3 |
| max_clock_n7_mhz | 3135.3 | 3071.5 | 2612.7 | 2653.3 | 3456.7 | 3386.4 |
| max_clock_n8_mhz | 3135.3 | 3071.5 | 2612.7 | 2653.3 | 3456.7 | 3386.4 |

`fine_leak_ua` is below the resolution of its measure in every run. A 1 µV change of a 50 pF load over the 40 ns quiet span (ngspice's `vntol`) is 1.25e-3 µA, and every value, before and after, is under 1e-4 µA. The divider figures come from different grid points before and after, and each moved by less than one 5% step.

## Runs

Every run was made with `signoff sim signoff/sukvane.toml DECK --corner CORNER -j 1 --out build/decks_fast/FOLDER`, and you can repeat any of them the same way.

| Folder | Deck | Corners | Deck |
|---|---|---|---|
| before_pump, before_pump_ss, before_pump_ff | pump | tt, ss, ff | before |
| before_pfd_timed, before_pfd_ss, before_pfd_ff | pfd | tt, ss, ff | before, with `rusage` |
| before_range | range | tt | unchanged |
| before_div_timed, before_div_ss, before_div_ff | div | tt, ss, ff | before, with `rusage` |
| after_pump_tt, after_pump_ss, after_pump_ff | pump | tt, ss, ff | after |
| after_pfd_tt, after_pfd_ss, after_pfd_ff | pfd | tt, ss, ff | after |
| after_div_tt, after_div_ss, after_div_ff | div | tt, ss, ff | after |

The before decks are those of commit bc6931c. The pfd and div decks printed no time of their own, so their before runs add a `rusage` command to the control block, which the final decks keep. It changes no simulation, and `before_pfd` and `before_div` (tt, without it) gave the same figures.

The range deck was run at tt only, since it was not changed. The `model` and `step` benches themselves were not run.
