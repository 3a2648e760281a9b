# Pumps pulling vctrl off the preset

## Seen

With both pump enables high from the start, the operating point of the transistor loop had vctrl at 0.06 V while the filter's ladder tap sat at 0.43 V, although preset asked for half of VDD.

## Cause

The preset holds C1 through the ladder (about 10 kOhm) and R1, so it is weak against a pump. At the operating point the sequential detector's flops can rest with DN high, and the coarse pump (37.5 uA at code 00) runs while range_det holds coarse mode. In the transient the detector sees the late reference for the whole preset and pumps DN for 60% of every cycle, which moves vctrl by several hundred millivolts.

## Fix

The bench raises en_c and en_f with the release of preset, as the start-up sequencer does. vctrl then starts at the preset level, and the first pump pulse comes after the release.

## Run

Operating point of the transistor loop at tt, 1.8 V, 27 °C, with the pump enables high and low.
