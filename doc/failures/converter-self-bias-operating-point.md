# Phases bench without an operating point

## Seen

With the AC-coupled, self-biased converter, 8 of the 30 mismatch samples of the phases bench at tt found no operating point. ngspice's gmin stepping, true gmin stepping and source stepping all failed, and its transient operating point ran for over nine processor-minutes without ending, where a normal sample takes under a minute. Most of the other samples needed source stepping. The converter deck, without the ring, solved its operating point at once.

## Cause

The divider that the clock converter drives. In the operating point the converter's output rests at a rail, and with its clock held at VDD the TSPC divider's dynamic nodes are tied to nothing but leakage and the simulator's shunt of 1 TΩ. The stalled deck of sample 7 solved at once with the divider removed, or with the clock converter removed, and failed with the converter's tie removed or its three output stages resized. Before this converter the clock rested at 1.65 V, where the divider's clocked pfets still conduct a little.

Changing the self-bias resistor moved which samples failed but did not remove the failures: with xhigh_po, 0 of the 8 stalled decks solved, with `gmin=1e-15` 6, with an ideal resistor in its place (an experiment only) 6, and with high_po 8. The next run with high_po then stalled on 5 other samples.

## Fix

The phases bench sets ngspice's shunt to 10 GΩ on every node (`rshunt=1e10`). The five stalled decks of the second run solved their operating point directly at 10 GΩ and at 1 GΩ. At 1.8 V a 10 GΩ shunt carries 0.18 nA, far below any device current in the ring or the converters.

## Runs

`signoff sim signoff/sukvane.toml phases --corner tt --samples 30` on the converter with xhigh_po and again with high_po, then the stalled samples' decks rerun by hand with the divider, the clock converter, the tie or the output stages removed or changed, and with the shunt at 1 GΩ and 10 GΩ.
