# Coarse pump current doubled by charge sharing

## Seen

The first coarse pump switched its sources straight onto vctrl with no steering. Measured over a train of 4 ns pulses into 100 pF, it gave 102 to 113 uA at code 01 and mid-rail instead of about 49 uA, and the fine pump read 6 times lower rather than 2.5 times. pcp fell by 23 mV each time the up switch closed and took the rest of the pulse to recover.

## Cause

With its switch open, a source's drain runs to the rail and the device drops into triode. When the switch closes, the drain's charge is dumped into vctrl, and the gate charge that the device takes back on its way into saturation pulls pcp and ncp for every source fed from them.

## Fix

Both pumps now steer an idle source into a node (dummy) that a follower holds at vctrl, so every source stays in saturation and its drain never moves by more than the switch drop. The follower's tail is sized to carry one source alone (20 uA in the fine pump, 50 uA in the coarse one), and a MIM capacitor holds dummy during a pulse. The coarse pump then gave 47.7 uA up and 49.0 uA down.

## Run

Pump bench copies at code 01 and 0.9 V, tt, 1.8 V, 27 °C, with a waveform of pcp and the drain node.
