# Settling run's own stop check at ff

## Seen

In the clean-clone CI run of commit 1780aeb the loop bench at ff printed `locked = 0` and gave no static error. Every transistor figure was in order: 30 plain cycles counted right, a drift of -0.91 ps, a model error of 5.41% and a correction of the right sign. The settling run, however, had ended itself at 1512 ns, and the bench read `settling_move_ps = -0.62` on its written points against the 0.5 ps limit, so `settled` was 0. In the CI run of commit e5d9c08 the same run ended at 1562 ns with a move of -0.02 ps.

## Cause

Not found yet. The settling run halts every five cycles and ends once its last feedback rise, read with `meas` at the halt against the reference source edge, has moved less than 0.5 ps since the halt before. The bench then repeats the check on the written points of the run. The bias start-up of commit 33c7135 changed the run's path, and the two readings now disagree at ff.

## Attempt

The run was made to end only once its own reading was under 0.6 of the bench's limit (commit 4a74c67). The loop bench at ff on that commit (`signoff sim signoff/sukvane.toml loop --corner ff`, schematic) ended its settling run at the same 1511.65 ns, and the bench's reading of its written points was again -0.62 ps. The run's own reading at that halt was therefore under 0.3 ps, so the two readings differ by more than the interpolation of the same points would give. The change was reverted. The next step is to print the run's own reading at every halt beside the bench's, and to check which feedback rise and source edge each of them pairs.
