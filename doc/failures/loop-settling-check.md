# Settling run's own stop check at ff

## Seen

In the clean-clone CI run of commit 1780aeb the loop bench at ff printed `locked = 0` and gave no static error. Every transistor figure was in order: 30 plain cycles counted right, a drift of -0.91 ps, a model error of 5.41% and a correction of the right sign. The settling run, however, had ended itself at 1512 ns, and the bench read `settling_move_ps = -0.62` on its written points against the 0.5 ps limit, so `settled` was 0. In the CI run of commit e5d9c08 the same run ended at 1562 ns with a move of -0.02 ps.

## Cause

The run's own reading was quantised. ngspice keeps the result of a `meas ... when` to seven significant digits, so a feedback rise near 1.5 µs was read to the nearest picosecond. The loop bench at ff on this fix's parent commit, with each halt's readings printed to the run's log, read the last two halts at 1456.832000 ns and 1506.832000 ns, an offset of exactly 177.5 ps at both and so a move of zero. The written points of the same run put those rises at 1456.83228 ns and 1506.83166 ns, a move of -0.62 ps. A still offset passed the 0.5 ps check whenever both rises rounded to the same picosecond, and a moving one could pass too.

## Fix

Each halt now reads the offset as one trig-targ delay from the reference source's last rise to the feedback's last rise (`halt_offset_lines` in `sukvane/benches/loop.py`). ngspice keeps seven digits of the delay itself, so a 177 ps offset is read to a few femtoseconds. The settling run saves the reference source for it, and every halt prints its readings to the run's log. The run started in lock (`loop_lock.locked_control`) still reads its edges with `meas ... when`, to 0.1 ps while its run stays under 1 µs, against its 1.8 ps drift limit, and it was left as it is. A test runs the halt's lines on ngspice with a lagging and a leading rise past 1.5 µs and reads a 0.62 ps move to within 0.02 ps, and a halt with no feedback rise fails.

## Attempt before the cause was found

The run was made to end only once its own reading was under 0.6 of the bench's limit (commit 4a74c67). The loop bench at ff on that commit (`signoff sim signoff/sukvane.toml loop --corner ff`, schematic) ended its settling run at the same 1511.65 ns, and the bench's reading of its written points was again -0.62 ps, because the quantised reading was zero at both thresholds. The change was reverted.
