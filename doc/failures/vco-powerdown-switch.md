# Power-down switch in the tuned branch gave a false operating point

## Seen

An nfet (w=4 l=0.15) was placed between the tuned branch's resistor and vss, gated by the inverted pd, so that the branch draws nothing in power-down. At tt the tuning deck's operating point then put the resistor's inner node at -101 V and the follower's source at -1.2 V, vbn rose to 1.63 V, and the ring sat at VDD with no tail current, so band 0 gave no frequency at vctrl 0.9 to 1.2 V.

## Cause

The xhigh_po model's resistance depends on the voltage across it and on its substrate bias, and the extra node between the resistor and the switch gave Newton iteration a false root far outside the supplies. Nothing in the circuit clamps that node during the operating-point search.

## Fix

The switch under the resistor was removed, and the resistor goes to vss again. The tuned branch is now opened on the follower's drain side instead, by a pfet between the sum node and the drains of both followers, gated by pd. Both ends of that switch stay between the rails in every operating point. A regular pfet (w 4, l 0.15) was tried first, but the sum node sits only 1.0 V above pd at ss and -40 °C, where that pfet hardly conducts: the tuned share stuck at 3.3 uA for every vctrl. The switch is therefore a pfet_01v8_lvt (w 20, l 0.35), which drops at most 18 mV at ss, -40 °C and 1.3 V, where the tuned share fell by 0.9%.

`scripts/vco_ctrl_leak.py` runs an operating point of vco_ctrl with bias_gen at each vctrl from 0.5 to 1.3 V in 0.1 V steps, with vco_ctrl on a supply of its own and pd driven through a kit buffer, and prints the current that vco_ctrl draws:

    python3 scripts/vco_ctrl_leak.py --corner tt --out build/leak_tt

| Case (schematic) | Before, commit 678c68b (uA) | After, commit 19c08ae (uA) |
|---|---|---|
| tt, 1.8 V, 27 °C, pd high | 10.0 to 25.9 | 0.026 at every vctrl |
| ff, 1.89 V, 125 °C, pd high | up to 40.0 | up to 12.6 |

At ff and 125 °C the rest is the off current of the lvt switch (7.0 uA) and of the output mirror (2.9 uA), both lvt devices. The core's 10 uA in power-down therefore holds at tt, but at ff and 125 °C vco_ctrl alone draws more, and a longer or regular-Vt switch would trade that against the headroom at ss and -40 °C.
