# CI time-outs on a shared machine

## Seen

A clean-clone CI run of commit f21ccd7 (`.ci/run`, empty HOME) ran while four other simulation jobs shared the eight processors, at a load average of 10 to 16. It ended SIGNOFF FAIL after 8468 s: the vco bench at tt and the model benches ran past their 120 minutes, the logic and flow benches past their 15 minutes, and two planted faults could catch nothing because their rows had no figure without them. Sign-off counted 614.1 processor-minutes, with the loop bench at 76.3 to 106.5 a corner.

## Cause

The benches' ngspice slots assume the whole machine. With other jobs on it, every slot waited, wall times grew about four times, and the processor time of each deck grew as well.

## Fix

The logic and flow benches get 40 minutes, the largest wall time that a bench may take, instead of 15, since both ran close to 15 minutes on a loaded machine. CI is run with nothing else on the machine, and its processor figures hold only for such a run.
