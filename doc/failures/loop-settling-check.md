# Settling run's own stop check at ff

## Seen

In the clean-clone CI run of commit 1780aeb the loop bench at ff printed `locked = 0` and gave no static error. Every transistor figure was in order: 30 plain cycles counted right, a drift of -0.91 ps, a model error of 5.41% and a correction of the right sign. The settling run, however, had ended itself at 1512 ns, and the bench read `settling_move_ps = -0.62` on its written points against the 0.5 ps limit, so `settled` was 0. In the CI run of commit e5d9c08 the same run ended at 1562 ns with a move of -0.02 ps.

## Cause

The settling run halts every five cycles and ends once its last feedback rise, read with `meas` at the halt, has moved less than 0.5 ps since the halt before. The bench then repeats the check on the written points of the run. The two readings interpolate different time points of the 200 ps steps, so a run that ends just inside the limit by its own reading can read just outside it in the bench. The bias start-up of commit 33c7135 changed the run's path enough for that to happen at ff.

## Fix

The run now ends only once its own reading is under 0.6 of the bench's limit (`SETTLE_STOP_MOVE` in `sukvane/benches/loop.py`, commit 4a74c67), as the plain run already stops at 0.9 of its drift limit. The bench's check and its limit are unchanged. No full CI has run this commit.
