# Transistor loop run over its time budget

## Seen

The closed loop on transistors at tt locked, but its 1.5 us transient took 2424 s of ngspice wall time against a budget of 30 minutes, and the whole loop bench (tuning runs, the preset run and the loop) took 43 minutes of the 45 that sign-off allows it. The run was already cut from the planned 2 to 3 us, and lock (1140 ns after release) left the final 300 ns window only just inside it.

## Cause

The step is not the limit. Every step of the preset run was the 20 ps maximum, but each took about 4 Newton iterations on 3400 equations, and loading the devices cost about 5 ms an iteration (about 650 BSIM4 devices with the bench's kit buffers and loads). That is about 1.5 s of wall time for each nanosecond at 20 ps, and 1.2 to 1.6 s at 25 ps, depending on the load on the machine. Looser `abstol` and `vntol` did not reduce the iteration count.

## Fix

The bench runs 1.5 us with a 25 ps maximum step, and drives the static codes through buf_1 rather than buf_2. It still misses the 30-minute budget. A longer settling run needs either more bench minutes in sign-off or the two-run scheme (settling with a behavioural oscillator and dividers, then ten reference cycles on transistors).

## Run

`signoff sim signoff/sukvane.toml loop --corner tt`, every block on transistors, band 5, pump code 00, preset at half of VDD.
