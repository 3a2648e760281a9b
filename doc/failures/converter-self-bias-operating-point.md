# Phases bench without an operating point

## Seen

With the AC-coupled, self-biased converter, 8 of the 30 mismatch samples of the phases bench at tt found no operating point. ngspice's gmin stepping, true gmin stepping and source stepping all failed, and its transient operating point ran for over nine processor-minutes without ending, where a normal sample takes under a minute. Most of the other samples needed source stepping. The converter deck, without the ring, solved its operating point at once.

## Cause

The divider that the clock converter drives. In the operating point the converter's output rests at a rail, and with its clock held at VDD the TSPC divider's dynamic nodes are tied to nothing but leakage and the simulator's shunt of 1 TΩ. The stalled deck of sample 7 solved at once with the divider removed, or with the clock converter removed, and failed with the converter's tie removed or its three output stages resized. Before this converter the clock rested at 1.65 V, where the divider's clocked pfets still conduct a little.

Changing the self-bias resistor moved which samples failed but did not remove the failures: with xhigh_po, 0 of the 8 stalled decks solved, with `gmin=1e-15` 6, with an ideal resistor in its place (an experiment only) 6, and with high_po 8. The next run with high_po then stalled on 5 other samples.

## Fix

The phases bench starts the divider's clock low with `.ic v(clk)=0`, beside the ring's own start kick, and keeps ngspice's shunt at 1 TΩ. The stalled decks of samples 1 at ss and 11 at ff solved their operating point directly with the clock held low, at a shunt of 1 TΩ and of 100 MΩ. Held at VDD instead, the ss deck needed source stepping at 1 TΩ.

A smaller shunt was tried first. At 10 GΩ the five stalled decks of the second run solved, but the next run stalled again on two ss samples and three ff samples, and at 100 MΩ one ff sample still stalled. At 10 MΩ that ff deck solved, but the shunt then moved the figures: the ring ran 0.7% slower and the phases' duty cycles 0.2% lower in four tt samples, so it was not kept.

Once the converter had a power-down input, whose output rests low, the phases bench dropped the initial condition. It holds the converters in power-down for its operating point through their own kit buffer and releases them at 0.1 ns, while the bias and oscillator run from the start, so that the ring still starts from its kick. All 30 samples at tt then found their operating point, one of them after gmin stepping, on commits 4576ad6 and 2ec253f (`signoff sim signoff/sukvane.toml phases --corner tt`, schematic).

## Runs

`signoff sim signoff/sukvane.toml phases --corner tt --samples 30` on the converter with xhigh_po and again with high_po, and at all three corners with the native followers, then the stalled samples' decks rerun by hand with the divider, the clock converter, the tie or the output stages removed or changed, with the shunt at 10 MΩ to 10 GΩ, and with the clock held at 0 V or VDD in the operating point. The runs at 10 MΩ were read with the bench's own post.
