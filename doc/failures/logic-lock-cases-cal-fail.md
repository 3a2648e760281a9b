# Logic lock cases end in cal_fail at tt

## Seen

With the typical parameter set that the model bench recorded (`tests/cases/model_params_tt.json`), pll_ctrl raised cal_fail at the end of the search for N = 6, 7 and 8, so the cases lock_tt_6, lock_tt_7 and lock_tt_8 never reached acquisition. The logic chose bands 2, 4 and 5 and measured gain counts within two edges of the model's 42, 48 and 52, exactly as the model's own search did.

## Cause

The logic is right to stop. The wanted pump scale 0.198·T/d comes out at 0.45 to 0.49, under the lowest allowed scale of 0.652, because the recorded bands have about twice the Kvco/f that the pump code is sized for (see the model bench's note on the pump code range). A scale outside the code range is an error of the search and is never clamped.

## Fix

None in the logic. The cases stay in the bench as misses until the oscillator gain or the pump unit is brought into the code's range. The sequencer cases (edge bands, calibration failures, phase jump, change of N, registers) run on the same typical set with Kvco/f of every band set to 0.33 /V at half of VDD, and pass.

## Run

The logic bench's cocotb cases under Icarus against the loop model, recorded typical set of commit 5e025bc.
