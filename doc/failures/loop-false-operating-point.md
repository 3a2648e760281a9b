# Loop operating point at tens of volts

## Seen

The first closed-loop decks at tt found their operating point only through ngspice's dynamic gmin stepping, and the solution was not physical. The pump reference chain in bias_gen sat at 28 V, -102 V and -77 V on its segment nodes, and in one run the preset ladder of loop_filter reached 165 V on an internal node while vctrl sat at -0.54 V. The transient then started from that state and held it, so the ring ran at 513 MHz with vctrl below ground.

## Cause

The kit's xhigh_po model scales its body resistance by `1 - bp2 + bp2*sqrt(1 + (bq2*V*Efac)^2)` with a negative `bp2`, so a segment with tens of volts across it has negative resistance. That gives the chains a second, false solution. Plain Newton iteration does not converge on the whole loop (the ring and the TSPC dividers), and gmin stepping walks into the false solution.

## Fix

The loop bench sets `gminsteps=0`, so ngspice never takes the gmin-stepping path. Source stepping alone then failed on the same chains (a singular matrix at the reference segments), so the bench also sets `rshunt=1e9`. With 1 GOhm from every node to ground, ngspice's transient fallback finishes in about 20 s with nbias at 0.785 V, the reference node at 0.894 V (VDD/2), pcp at 0.655 V and vctrl at the preset level. The shunts draw about 1 nA a node, which moves vctrl and the dynamic nodes of the precharge detector by a few millivolts over a cycle at most. A bench with these resistor chains and a ring should do the same.

## Run

Loop deck at tt, 1.8 V, 27 °C, with every block on transistors, comparing the initial transient solution before and after the option.
