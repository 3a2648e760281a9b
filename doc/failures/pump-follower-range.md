# Steering follower out of range at the top of the window

## Seen

With the steering follower in place, the pumps still lost current at vctrl 1.3 V. At tt the fine pump's up current at code 01 fell from 19.0 uA at 0.9 V to 17.2 uA at 1.3 V while its down current rose from 20.2 to 21.7 uA, and the coarse up current at code 00 fell by 13%. The worst deviation over the window was 13.5%. dummy sagged to 1.14 V while vctrl sat at 1.3 V.

## Cause

The follower had an nfet input pair on standard pfet loads. A standard pfet needs about 1.15 V of gate drive at this current, so the pair's drains sat near 0.65 V while its sources followed vctrl at about 0.75 V, and the pair stopped working above about 1.1 V. dummy then drifted away from vctrl, and each closing switch took the difference out of vctrl, which reads as a sink on top of both currents. The follower's tail (20 uA) could also not carry an idle source of code 11 alone.

## Fix

The follower loads are low-threshold pfets, which keeps the pair working up to vctrl 1.3 V. The tail carries half again the largest source it must hold alone (40 uA in the fine pump, 100 uA in the coarse one), and the MIM capacitor on dummy is 4 pF (fine) and 8 pF (coarse). At tt the worst window deviation fell to under 5%.

## Run

Pump bench at tt, 1.8 V, 27 °C, codes 01 and 11, with the minimum and maximum of dummy over the pulse trains.
