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

