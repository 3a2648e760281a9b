# Precharge detector outputs skewed by 28 ps

## Seen

The pump's transmission gates need upf and upfb (and dnf and dnfb) to switch together, within about 20 ps. In the first pfd_pre the complement lagged the true output by 12 ps on one edge and 27 ps on the other. The pfd bench read fine_skew_ps = 27.7 at tt.

## Cause

The true output came from an always-on transmission gate (w=1 and w=2) and the complement from an inverter of the same size. Into the pump's switch gates the transmission gate was the faster path, and the inverter's pfet made the complement's rising edge the slowest.

## Fix

The complement inverter was widened to wn=2, wp=6 and the transmission gate narrowed to 0.7 and 1.4 um. The complement then leads or lags by at most 9 ps at tt, ss and ff.

## Run

The pfd bench at tt, 1.8 V, 27 °C, and a three-offset version of it with the fine pump as load at tt, ss and ff.
