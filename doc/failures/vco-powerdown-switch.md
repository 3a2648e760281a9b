# Power-down switch in the tuned branch gave a false operating point

## Seen

An nfet (w=4 l=0.15) was placed between the tuned branch's resistor and vss, gated by the inverted pd, so that the branch draws nothing in power-down. At tt the tuning deck's operating point then put the resistor's inner node at -101 V and the follower's source at -1.2 V, vbn rose to 1.63 V, and the ring sat at VDD with no tail current, so band 0 gave no frequency at vctrl 0.9 to 1.2 V.

## Cause

The xhigh_po model's resistance depends on the voltage across it and on its substrate bias, and the extra node between the resistor and the switch gave Newton iteration a false root far outside the supplies. Nothing in the circuit clamps that node during the operating-point search.

## Fix

The switch was removed and the resistor goes to vss again, as in every run of the bench that gave figures. While pd is asserted, the tuned branch still draws (vctrl - Vgs)/35 kOhm from vdd through the sum node's pull-up, up to about 30 µA. A switch that is safe for the operating point (on the drain side of the follower) is not built yet.

## Run

The tuning deck of band 0 at tt with vctrl 1.0 V, with and without the switch, and an operating point of the same deck with every node printed.
