# CI over its wall-time budget

## Seen

The clean-clone CI of commit 4bf4958 passed in 4874 s on the landing machine, over the 75-minute budget. A second clean-clone CI of the same commit on this machine was sampled every 10 s for the processor time of each ngspice process (`ps`), and stopped after 47 minutes. Until then every core was busy, and the sweeps of the vco and model benches, which run at nice 10, had used only about 9 processor-minutes each.

## Cause

The run is limited by processor work, not by its longest chain. Taken from the samples, and estimated for the benches that had not finished, the whole CI needs about 725 processor-minutes on a full machine:

| Part | Processor minutes |
|---|---|
| loop bench, tt (tuning, whole loop, settling run, ten cycles) | about 80 |
| loop bench, ss and ff | about 41 each |
| `make loop` (tuning and the whole tt loop) | about 45 |
| step bench, each corner (block decks and eight tuned bands, then the transistor step) | about 53 |
| model bench, each corner | about 35 |
| vco bench, three corners and two crossings | about 103 |
| model-row fault (the model bench again at three corners, after the other benches) | about 105 |

One tuning point (a 20 ns transient of the ring, its twelve converters and their loads) takes 6 s of processor time on an idle machine and 10 to 13 s on a full one. The tuning decks alone account for about a third of the total. On a full machine eight cores give about 0.64 of eight idle cores' throughput, and running 24 decks at once instead of 8 gave the same throughput within 4%, so priorities and job counts can't shorten the run.

A cache that let benches reuse each other's identical ngspice runs was written and withdrawn before any run used it, because the project's benches share no results.

## Fix

Work that no judged figure needs is no longer simulated.

- The model and step benches tune every band at the three preset levels, where band search counts, and only the bands that search chooses over the whole window. Search reads the preset levels alone, and every lock point lies in a chosen band, so every printed figure is unchanged. A tuning point's transient starts from its own operating point, so a point gives the same frequency in a deck of three points as in one of nine (6 significant figures compared at band 3, 0.9 V, tt).
- At a crossing the vco bench tunes only bands 0 and 7, which give f_low and f_high.

Together these save about 90 processor-minutes. The clean-clone CI of commit 39f13c3 then took 4458 s on this machine (sign-off 3544 s, the model-row fault 816 s), with every core busy until about 54 minutes and the model benches' last temperature sweeps running alone for the last few minutes of sign-off. Later commits tune only the N = 8 band in the step bench, start the model bench's last sweeps all at once, and run the tests beside sign-off, to shorten that tail. The clean-clone CI of commit 9ebee88, with the same figures, still took 5504 s (sign-off 4713 s, the model-row fault 743 s). Every run of it was about a third slower than in the run of 39f13c3, and vmstat showed 2 to 16% of the processor time taken by the host, so the wall time of this machine varies by more than the margin. The budget is still open (`ci-wall-time` in `signoff/pending`). Starting the tuning decks' floating plates at their trough would also save start-up passes in the loop and step benches.

## Seen again with sixteen bands

The clean-clone CI of commit 03c052d ended SIGNOFF FAIL after 8312 s and 694.2 processor-minutes. The tt loop bench reached sign-off's 120-minute time-out inside its whole transistor loop, which had started only after about 35 minutes of block decks and search waves. Sign-off ran with `-j 16` and every command bench started three ngspice runs of its own, so the load average stayed between 30 and 40 on eight processors.

A band's tuning deck of that commit (nine points, 116 ns) took 62 processor-seconds alone on this machine, 78 with eight copies side by side and 117 with sixteen. The total work of the run is fixed, so the wall time hardly depends on how many runs share the processors, but every run's processor time grows once there are more runs than processors.

## Fix for the processor time

- Every ngspice run that a bench starts itself waits for one of `SUKVANE_SLOTS` slots (`sukvane/slot.py`, a file lock held across the exec of ngspice). `.ci/run` gives the benches nproc - 2 slots, shared with the fault runs, and runs sign-off with `-j` nproc + 6, so that sign-off's own deck runs (phases, converter, powerdown) use the two processors left over.
- KLU ran the band 7 tuning deck at tt in 55.6 instead of 62 processor-seconds, with equal frequencies to nine digits, but it does not serve every deck. With KLU in `[spice] options` the pfd deck at tt printed `Error: 3.10576e+194, 2 out of range for ^ in line b.xbias.xrref6.x0.brbody` during the dynamic gmin stepping of its operating point, which voids the run, although the run went on to the same figures (loop bench at tt on the schematic, commit fecb372). Only the loop decks, which their own runs checked, keep KLU.

## Run after the fix

The clean-clone CI of commit e5d9c08 (empty HOME, eight processors, nproc - 2 slots) took 5755 s and 497.0 processor-minutes: 4929 s for the spec check and 791 s for the three faults, which were all caught. The spec check failed only on a pending row for the static error at ff, which that run met (8.1 ps, drift -1.33 ps) and a later commit removed. Its command benches took 456.4 processor-minutes.

| Bench | tt | ss | ff | Crossings |
|---|---|---|---|---|
| loop | 55.0 | 57.0 | 62.9 | |
| vco | 54.0 | 29.0 | 54.8 | 3.3 and 3.1 |
| model | 20.9 | 17.5 | 21.9 | |
| model under its fault | 21.0 | 17.5 | 21.2 | |
| logic, and under its fault | 10.0 and 7.3 | | | |

The load average stayed near 6 once sign-off's own deck runs had ended, because the benches held only six slots, and the loop benches (4100 to 4613 s of wall time) waited behind the vco and model sweeps for most of their block decks and search waves. A later commit gives every processor a slot and lets the loop bench's runs take the first free one. No full CI has run it yet. The budget stays open as `ci-processor-budget` in `signoff/pending`.

## Further attempts

Four more changes go after the processor time. None of them changes a circuit, and each was checked against the runs it replaces.

- **Shared runs.** `sukvane/runcache.py` lets a bench take the log and output files of an earlier ngspice run whose inputs were the same: the deck with its output files named by place, every included file outside the kit, the subcircuits that the deck reaches, and the kit files and the ngspice binary by size and time. The loop and model benches write identical block decks and search decks at each corner (checked on the decks of the e5d9c08 CI run: the pfd, pump, range, div and filter decks and the search waves give equal keys), so these now run once a corner. Under a planted fault only the decks that reach the changed circuit run again. The model bench at ss took 15.0 processor-minutes with an empty cache, and 5.5 under the `fine_pump_base_copied` patch with the cache of that run, reusing 16 runs and rerunning the pfd, pump and div decks, and its `fine_bw_mhz` of 5.997 MHz failed the row as before (`signoff sim signoff/sukvane.toml model --corner ss`, commit 94f15c1, schematic). The div deck ran again only because a `set file = ...` line was taken for a file source, which a later commit corrects.
- **KLU in the tuning and phases decks.** Eight tuning decks of the e5d9c08 CI run (bands 0, 3, 5, 8 and 15 at ss, ff and both crossings) gave the same frequencies with `.options klu` to 1.4e-8, and a tt deck took 63.8 instead of 83.5 processor-seconds with five other runs beside it. Two phases samples at tt gave the same figures to every printed digit in 38.9 and 40.0 instead of 48.5 and 46.3 processor-seconds. The block decks keep the default solver, because KLU voided the pfd deck at tt.
- **Hold searches side by side.** The vco bench runs the searches at both temperature ends and both supplies at once. This costs no processor time and shortens the bench's chain from about four searches to one.
- **Loop chain.** The loop bench charges the band plates on the oscillator alone before its start-up passes, so that every pass counts, and runs the plain cycles and the step response as two runs side by side (`doc/failures/loop-run-length.md`).

A dummy converter that keeps only what a ring node sees was also tried and not taken. It matched the ring's frequency within 0.05% only with 30 of phase_buf's 34 elements, and a band 8 tuning deck at tt then took 69.5 against 68.3 processor-seconds (mean of four runs each, within their spread), so it saved nothing that could be measured.

## Result

The clean-clone CI run of commit 4169730 (`.ci/run`, empty HOME, eight processors) took 1594 s of wall time and 166.0 processor-minutes, under the budget of 200. The loop bench took 23.0, 23.1 and 28.0 processor-minutes at tt, ss and ff, the vco bench 17.1, 8.7 and 17.1, the model bench 7.6, 6.1 and 7.1, and the logic bench 3.6. The longest bench was the loop at ff, with 1299 s of wall time. The benches are those of commit 1780aeb except for the settling run's halt reading, which at ff ended that run one halt later (1562 against 1512 ns). That run took 3534 s and 372.3 processor-minutes on another machine of the same size, so the processor time depends on the machine, and the budget is judged on the machine that runs CI. The `ci-processor-budget`, `bench-wall-time` and `model-bench-processor-time` rows were removed from `signoff/pending`.

The clean-clone CI run of commit 631e564, with the drawn ring core's configuration added, took 1969 s and 186.9 processor-minutes, 1.7 of them for that configuration, with the longest bench at 1573 s (the loop at ff). Other simulations ran beside it on the same machine for most of its length.
