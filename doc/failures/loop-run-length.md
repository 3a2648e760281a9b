# Transistor loop run over its time budget

## Seen

The closed loop on transistors at tt locked, but its 1.5 us transient took 2424 s of ngspice wall time against a budget of 30 minutes, and the whole loop bench (tuning runs, the preset run and the loop) took 43 minutes of the 45 that sign-off allows it. The run was already cut from the planned 2 to 3 us, and lock (1140 ns after release) left the final 300 ns window only just inside it.

## Cause

The step is not the limit. Every step of the preset run was the 20 ps maximum, but each took about 4 Newton iterations on 3400 equations, and loading the devices cost about 5 ms an iteration (about 650 BSIM4 devices with the bench's kit buffers and loads). That is about 1.5 s of wall time for each nanosecond at 20 ps, and 1.2 to 1.6 s at 25 ps, depending on the load on the machine. Looser `abstol` and `vntol` did not reduce the iteration count.

## Fix

The bench runs 1.5 us with a 25 ps maximum step, and drives the static codes through buf_1 rather than buf_2. It still misses the 30-minute budget. A longer settling run needs either more bench minutes in sign-off or the two-run scheme (settling with a behavioural oscillator and dividers, then ten reference cycles on transistors).

## Run

`signoff sim signoff/sukvane.toml loop --corner tt`, every block on transistors, band 5, pump code 00, preset at half of VDD.

## Sixteen bands

In the clean-clone CI run of commit 03c052d (schematic) the loop bench at tt hit its 120-minute time-out inside `whole.sp`, the 2.3 us whole loop from preset. The figure of about 22 processor-minutes for that run dates from before the sixteen-band ring. The ring now costs about 2 s of ngspice time for each simulated nanosecond, because the steps are still at the 25 ps maximum (43 time points a nanosecond) and each point takes about 45 ms. The runs below were made on this machine with five or six other ngspice runs beside them.

| Deck (from the CI run) | Solver | Simulated | Wall time | Points |
|---|---|---|---|---|
| `whole.sp` at tt, first 60 ns | KLU | 60 ns | 120 s | 2596 |
| `locked.sp` at ff, first 54 ns | SPARSE | 54 ns | 164 s | not read |
| `locked.sp` at ff, first 54 ns | KLU | 54 ns | 131 s | 2398 |

The loop decks now use KLU. The loop runs also start as soon as band search on the floor counts has chosen a band and code, beside the block decks, and run again only where search on the sampled loop with the block figures chooses otherwise. The block decks and the band curve are then off the critical path.

`SUKVANE_JOBS=2 signoff sim signoff/sukvane.toml loop --corner tt -j 1` (schematic, commit 4e3667f, machine shared with other benches) then took 64 minutes of wall time and 77.5 processor-minutes. The whole loop started 2.7 minutes in, after four search waves, and its `whole.sp` took 3593 s for 2.3 us (1.56 s/ns). The block decks and the band curve ended 491 s in. Every row that reads the bench was met: locked 1 with one hand-over and a lock time of 298 ns, power 8.775 mW, `static_phase_error_ps` 10.4 with a drift of -0.24 ps, `model_step_error_pct` 5.78 with the right sign.

That run's C1 tail over its lock window was only 3.2 ps against the 10 ps limit, so the still-C1 condition was met several hundred nanoseconds before the step at 1.7 us. Placing the step once the run's own C1, lock and drift conditions are met, as the run started in lock now does with its drift, is the next saving at tt. No schedule of the present runs brings tt under 30 minutes, because lock with its 300 ns hold window alone needs about 0.8 us of the whole loop, which is about 21 minutes at 1.56 s/ns.


## Forty minutes a corner

In the clean-clone CI run of commit e5d9c08 (schematic) the loop bench took 4096 to 4609 s a corner against a limit of 40 minutes. At ss the block decks and the floor-count search ended 17 minutes in and the band curve 21 minutes in. Four start-up passes followed, of about 270 s each, the first of them from 0 V plates and thrown away. The one transistor run started in lock then ran to 952 ns (30 plain cycles, the step and 600 ns of response) and took 24 minutes.

Two changes shorten the chain after the band curve.

The band plates are charged on the oscillator alone before the first pass. A 200 ns deck of the ring, vco_ctrl, bias_gen and the twelve converters on their loads (the tuning deck's oscillator) runs at the band curve's lock estimate. The first pass starts its plates with the charges that this run ends with, at the vctrl that its frequency over the last 40 ns asks for, so every pass counts. The band curve's own points can't serve instead. A copy of the e5d9c08 ss curve deck of band 15 with the plates saved, run once outside the project, still had its plates 38.5 mV (mean) and 85 mV (largest) from the loop's settled charges at its 0.95 V point. The curve reads 794.9 MHz there, about 0.36% below the settled ring, and that gap is the -12 mV of `locked_fit_error_mv`.

The run started in lock is split into a plain run and a step run, which start side by side from the same start-up. The plain run has the plain cycles as before and ends after them, and gives the static error, its drift, the power and the counts. The step run has 10 plain cycles, then the 1 ns step and 600 ns of response, and gives `model_step_error_pct` and the correction's sign. In the e5d9c08 ss run the offset moved 3.8 ps over the first ten cycles and under 1 ps after them, so ten cycles were chosen. The bench prints the step run's baseline shift (the mean offset of the three cycles before the step less the plain run's static offset) to show what the shorter run-in costs.

### Plate charges

Charges are the ring node minus plate voltage, in band 15 at ss, from the schematic.

| Oscillator run | Against | Mean | Largest |
|---|---|---|---|
| 200 ns at 0.95976 V, run once outside the project | end of pass 1, e5d9c08 CI | -3.18 mV | -48.5 mV |
| 300 ns at 0.95976 V, run once outside the project | end of pass 1, e5d9c08 CI | -1.36 mV | -23.3 mV |
| 200 ns at 0.97201 V, loop bench at ss, commit 91d7123 | end of pass 1, e5d9c08 CI | -4.99 mV | -50.2 mV |
| 200 ns at 0.97201 V, loop bench at ss, commit 91d7123 | end of its own accepted pass (printed) | -4.55 mV | -47.5 mV |

The largest differences sit on the bit 0 and bit 1 plates of p3 and p4, which the oscillator deck's start pushes below the settled charge and which then creep back over several hundred nanoseconds. The oscillator alone at 0.95976 V read 800.00 MHz after 200 ns, where the e5d9c08 loop had locked its start-up within 12.6 ppm, so the deck and the loop agree on the ring's frequency. In the 91d7123 ss run the first pass read -110.7 ppm, while its plates went on charging by 3.7 mV and its period moved by about 100 ppm over the pass. The second pass then read +27.3 ppm and the third +19.8 ppm, so ss took three passes against four. A longer oscillator run would settle the plates further. tt and ff were not run with this change.

### Run

`SUKVANE_SLOTS=4 SUKVANE_SLOT_DIR=/tmp/slots_loopfast SUKVANE_JOBS=2 signoff sim signoff/sukvane.toml loop --corner ss -j 1`, commit 91d7123, schematic, on the shared machine with other benches running. That machine was lighter than the CI's, because the block decks and search ended 712 s in against 1243 s in CI.

| Step | Wall time |
|---|---|
| Floor-count search and band curve | 234 s |
| Oscillator run, 200 ns | 151 s |
| Three start-up passes (beside the settling run, 504 s of ngspice) | 536 s |
| Plain run, 30 cycles, to 350 ns | 544 s (beside the step run) |
| Step run, to 752 ns | 1192 s |
| Whole bench | 2116 s, `loop_runs_wall_s` 2111, 56.6 processor-minutes |

| Figure | e5d9c08 CI, ss | 91d7123, ss |
|---|---|---|
| `static_phase_error_ps` | 21.7 | 22.0 |
| `static_drift_ps` | -0.01 | -0.02 |
| `model_step_error_pct` | 6.62 | 6.65 |
| `locked_step_baseline_shift_ps` | | 0.1 |
| `power_mw` | 8.509 | 8.508 |
| `locked` | 1 | 1 |
| Start-up passes | 4 | 3 |
| `cpu_min` | 57.0 | 56.6 |

The processor times were taken under different loads, so they compare only roughly. In simulated time the loop decks ran 1488 ns at e5d9c08 (four passes of 134 ns and one run to 952 ns) and 1504 ns here (three passes, a plain run to 350 ns and a step run to 752 ns), plus the 200 ns oscillator run.

The bench met 40 minutes at ss on this machine only. Under the CI's load the floor-count search alone took 17 minutes and the loop about 1.9 s of ngspice time a nanosecond, so the step run alone would take about 24 minutes, and the chain would still come to about 60 minutes against the 68 of that CI run. That estimate is from the e5d9c08 CI's step times, not from a run. The search and the step run then set the chain, and the response of 600 ns sets most of the step run.
