# Swing reference stuck at the rail

## Seen

The first swing reference in vco_ctrl did not regulate. Its follower's gate (rb) sat at 4 mV at tt, and the fixed current was set by the follower's drive instead of the resistor. With an lvt follower in the common n-well, rb still sat at 0.05 V at ss, 1.71 V and -40 °C, and the tuning curves at ss were flat cold and steep hot.

## Cause

The reference stacks the replica's Vsg, the follower's Vsd and the nfet diode's Vgs under VDD. A regular pfet follower with its well at vdd had a threshold of 1.11 V, because its source sits 0.37 V below the well. With an lvt follower and an nfet diode at L 2, the stack still needed about 1.8 V at ss and -40 °C.

## Fix

The follower is an lvt pfet (w=16 l=0.5) in its own n-well tied to its source. The diode and its mirrors are lvt nfets (w=40 l=1, nf=4) at about 0.3 µA/µm, so their Vgs is near 0.5 V. The replica runs at under half the loads' current density (w=1.2). rb then stays between 0.14 V (ss, -40 °C) and 1.2 V (ff, 125 °C) at every vctrl in the window.

## Run

Operating point of bias_gen and vco_ctrl with one ring tail as load, at tt, ss and ff, -40, 27 and 125 °C, and vctrl 0.5, 0.9 and 1.3 V.
