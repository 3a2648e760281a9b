# Status fields that disagreed for a cycle

## Seen

In the calibration-failure cases of the logic bench, the status register read state 7 (FAILED) with cal_fail still 0 in the first cycle after the search. Firmware polling the register at that moment would have seen a failed search that had not failed.

## Cause

The state field came straight from the sequencer's state register, while lock and cal_fail are output registers that follow the state one cycle later.

## Fix

The status register now shows a copy of the state that is registered with the outputs, so state, lock and cal_fail change on the same clock edge. The testbench checks every output against this state in every cycle.

## Run

The cocotb cases `cal_fail_out_of_range` and `cal_fail_gain` under Icarus, against the loop model with the hand-made development parameter set in `tests/logic/loopsets.py`.
