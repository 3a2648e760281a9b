# Transistor loop at the slow and fast corners

## Seen

In the sign-off run of commit 594cdc3 the transistor loop locked at tt but not at the other two corners.

| Corner | Band, code | Preset / lock estimate (V) | Result |
|---|---|---|---|
| tt | 5, 00 | 0.900 / 0.959 | locked, one hand-over, 150.5 ps static error |
| ss | 6, 00 | 0.855 / 0.989 | one hand-over, but the feedback still moved by 219 ps in the last 300 ns and sat 509.6 ps off at 1.5 us |
| ff | not reached | 0.945 / 0.954 | the 50 ns preset run never finished its transient operating point |

## Cause

At ss the nearest preset level (half of VDD) is 0.13 V below the lock point, twice the distance at tt, and Kvco/f is lower (0.50 /V), so the fine loop is slower. The run ends before the fine loop has settled. At ff the operating point is found with gmin stepping turned off (see loop-false-operating-point.md), and ngspice's transient fallback does not converge on the ff models.

## Fix

Not fixed yet. Presetting vctrl nearer the lock estimate at ss, and a start-up path for the ff operating point that avoids both gmin stepping and the false high-voltage state of the xhigh_po chains, are the next steps. Both rows stay in `signoff/pending`.

## Run

`signoff run signoff/sukvane.toml`, loop bench at tt, ss and ff, schematic.
