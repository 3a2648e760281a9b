# Pump reference off in the slow-corner phase detector bench

## Seen

At ss (1.71 V, 125 °C, high R and C) the pfd bench stopped with "the two branches slope in opposite directions". The net charge a cycle stayed near +3.8 fC for every positive offset and rose by about 1.7 fC per 100 ps toward negative offsets, which is the wrong sign for DN. At tt the same bench passed with a dead zone of 4.85 ps and a gain of 21.9 uA.

## Cause

The operating point of the ss deck was false. pcp sat at 1.71 V, ncp at 30 mV and the top of bias_gen's reference resistor (xref) at 2.6 V, with the inner nodes of the six-segment chain between -102 V and +28 V. Gmin stepping had settled the xhigh_po segments at tens of volts, where the kit's voltage coefficient makes their body resistance negative. The pump sources were therefore off, and only the charge injected by the switches reached the filter. The pump and range benches avoid this state with their own .nodeset and the loop bench with source stepping, but the pfd bench had neither.

A slow RC on the pump's up and dn nodes was suspected first, because the steering switches drop about 60 mV at ss and those nodes carry the drains of 96 um of l=2 sources. cp_fine was driven alone at ss with its reference at the real point, by single UP or DN pulses of 200 to 1000 ps and by UP and DN pairs of 250 to 450 ps. The charge grew by about 16 uA times the width in both directions, and both directions lost about the same 30 to 60 ps of width. Against an equal pair of 250 ps, 100 ps more UP moved the charge by +1.6 fC and 100 ps more DN by -1.5 fC. The pump itself works on the pulses that the precharge detector gives at ss (252 ps at zero offset), so neither pump was changed.

## Fix

The pfd bench now gives .nodeset values for pcp, ncp, nbias and the reference chain near their levels, as the pump and range benches do. A .nodeset inside bias_gen was tried first and fixed this bench, but it stalled the transistor loop's transient operating point at tt for over ten minutes in a sign-off run, so it was taken out again and bias_gen is unchanged. The tt figures are the same as before.

| Corner | Dead zone | Curve centre | Gain |
|---|---|---|---|
| tt | 4.85 ps | 46.0 ps | 21.9 uA |
| ss | 0 ps | 18.0 ps | 16.3 uA |
| ff | 0 ps | 84.5 ps | 27.6 uA |

## Run

The pfd bench at ss before and after the .nodeset, and the pfd and pump benches at tt, ss and ff after it, all on the schematic. The short-pulse check was a 150 ns transient of bias_gen and cp_fine on 25 pF at ss with the reference at its real point.
