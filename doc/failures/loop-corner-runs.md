# Transistor loop at the slow and fast corners

## Seen

In the sign-off run of commit 594cdc3 the transistor loop locked at tt but not at the other two corners.

| Corner | Band, code | Preset / lock estimate (V) | Result |
|---|---|---|---|
| tt | 5, 00 | 0.900 / 0.959 | locked, one hand-over, 150.5 ps static error |
| ss | 6, 00 | 0.855 / 0.989 | one hand-over, but the feedback still moved by 219 ps in the last 300 ns and sat 509.6 ps off at 1.5 us |
| ff | not reached | 0.945 / 0.954 | the 50 ns preset run never finished its transient operating point |

## Cause

At ss the nearest preset level (half of VDD) is 0.13 V below the lock point, twice the distance at tt, and Kvco/f is lower (0.50 /V), so the fine loop is slower. The run ends before the fine loop has settled. After the hand-over, which comes while the phase error is still above a nanosecond, the fine loop removes the rest with the slow pole that R1 and C1 set (about 0.4 us), so the loop needs about 2 us from release to stay within 50 ps. The 1.5 us figure was also read from that unsettled tail. At ff the operating point is found with gmin stepping turned off (see loop-false-operating-point.md), and ngspice's transient fallback does not converge on the ff models.

## Fix

Every loop run now starts without an operating point, from `.ic` values that an operating point of the slow blocks alone gives (see loop-supply-ramp-start.md), and that start works at tt, ss and ff.

At ss and ff the loop bench runs the specification's two runs instead of the whole loop:

1. A settling run from preset, with the reference 6 ns late, in which the oscillator and dividers are behavioural and every other block is on transistors. The oscillator follows the chosen band's tuning curve as the same bench measures it (ten points from 0.45 to 1.35 V), and runs at the divided rate so that the solver can take long steps between edges. It runs 3 us, must lock with a hand-over, and its C1 node must be still over the last 300 ns (the pump offset that the drift needs must stay under 10 ps).
2. Two runs of ten reference cycles on transistors alone, started in lock from the settling run's C1 node, range detector node and phase offset, at the vctrl where the transistor oscillator runs at 800 MHz. The second starts with the feedback 100 ps further behind. Each must count ten feedback rises, and the extra lag must shrink while vctrl rises against the first run.

The static phase error is the mean offset over the last five cycles of the first ten-cycle run, after its start transient. At tt the whole transistor loop gives lock, the hand-over and power, and the two runs go side by side with it for the static phase error.

## Run

`signoff sim signoff/sukvane.toml loop --corner tt -j 1`, started at 00:29 on a tree whose oscillator files (vco_ctrl, ring_core, phase_buf, vco_curve) are identical to commit 2ed1ce9, and `signoff sim signoff/sukvane.toml loop --corner ss -j 1` on the oscillator of commit 62804ba, gave the figures below. The static phase error in this table is the mean over all ten cycles, which those runs printed. Over the last five cycles the tt run reads -0.3 ps. The two runs had not been run whole at ss or ff on the oscillator of 2ed1ce9 when this note was written.

| Figure | tt, oscillator of 2ed1ce9 | ss, oscillator of 62804ba | Run |
|---|---|---|---|
| Band, code, Kvco/f | 5, 10, 0.282 /V | 6, 00, 0.481 /V | tuning |
| Preset, lock estimate (V) | 1.200, 1.137 | 0.855, 0.977 | tuning |
| Bias arrival after a 100 ns supply ramp | 689 ns | not run | bias start |
| Locked, hand-overs, lock time | 1, 1, 218 ns | | whole loop |
| Final offset, C1 drift over the last 300 ns | 6.9 ps, -0.65 mV | | whole loop |
| Power at 800 MHz in lock | 6.50 mW | | whole loop |
| Hand-overs, lock time | 1, 205 ns | 1, 1919 ns | settling |
| Final offset, C1 drift as a pump offset | 55.7 ps, 0.1 ps | 99.5 ps, 4.3 ps | settling |
| Fit error of the behavioural oscillator at the lock point | 0.0 mV | -6.8 mV | ten cycles |
| Feedback rises in ten cycles, plain and moved | 10 and 10 | 10 and 10 | ten cycles |
| Offset, first and tenth cycle of the plain run | 55.5 and -6.5 ps | 103.3 and 47.2 ps | ten cycles |
| Extra lag, first and tenth cycle | 100.0 and 4.3 ps | 99.9 and 32.8 ps | ten cycles |
| Mean vctrl change of the moved run | +4.28 mV | +1.59 mV | ten cycles |
| Static phase error, mean of ten cycles | 18.8 ps | 81.8 ps | ten cycles, plain |
| Wall time of the loop runs | 2491 s | 2095 s | all |

The settling run and the whole loop settle to different offsets at tt (55.7 and 6.9 ps), and the ten-cycle run moves from the first towards the second. The transistor oscillator's own load on vctrl, which the behavioural stand-in lacks, is the likely cause, but no run has separated it.

On the oscillator of 2ed1ce9 the ten-cycle pair alone was also run at ss and ff, through the bench's own functions (band search, then `loop_lock.run_locked` at the curve's lock point with the feedback aligned to the reference, and the same pair with 100 ps of extra lag), without a settling run before it. Both counted ten feedback rises in each run, and both corrected with the right sign.

| Figure | ss | ff |
|---|---|---|
| Band, code, lock vctrl (V) | 7, 10, 1.024 | 3, 01, 0.909 |
| Extra lag, first and tenth cycle | 99.2 and 10.5 ps | 100.1 and 7.5 ps |
| Mean vctrl change of the moved run | +4.03 mV | +3.28 mV |
| Plain run offset, first and tenth cycle | -5.2 and -79.6 ps | -3.2 and 5.7 ps |

These starts were not settled, so they give no static phase error. At ss the plain run drifted by -74 ps in ten cycles.

