# Phase converter at ss and -40 °C

## Seen

At ss, 1.71 V and -40 °C the converter deck lost every output edge in mismatch samples 12 and 28 of 30, and the duty error without mismatch was -1.10% against ±1% (`signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40` on commit 678c68b, schematic). In sample 12 the follower's output swung only 0.26 V, and rested above its own gate.

## Cause

The lost edges come from the deck's operating point, not from the followers' slew. In samples 12 and 28 the operating point put bias_gen's beta multiplier in a state of almost no current (nbias 0.603 and 0.626 V against 0.77 to 0.82 V in the other samples, pbias 0.592 V, start-up node st at 1.57 V), and the state held through the 9 ns transient. The follower tails, mirrored from nbias, then carried almost nothing.

The old start-up made that state itself. Its sense branch, a pfet of l 20 from vdd against an nfet on nbias, holds st high while nbias is low, and st turns on the start-up nfet between pbias and nbias. That device injects current only while pbias stands above nbias. Once the two cross, it shorts them, and each side of the multiplier becomes a pfet diode over an nfet diode across the supply. At ss, 1.71 V and -40 °C the two thresholds take up nearly the whole supply, so the shorted nodes settle near 0.6 V with a fraction of a microampere, where the sense nfet can't pull st down. In sample 12 of the converter deck with no start values at all, the operating point lands there with 0.37 µA in xbp2 and 0.14 µA in xbn1, the difference flowing back through the start-up device. The state needs no mismatch. bias_gen alone at ss and -40 °C solves to nbias 0.605 V, pbias 0.594 V and st 1.56 V, and after a 100 ns supply ramp with 24 follower tails on nbias it ends at nbias 0.60 to 0.61 V in all 31 runs (the nominal one and 30 mismatch samples). These figures come from decks written by hand from the converter deck and from bias_gen alone on commit 6d06a25 (schematic, not committed).

The duty error without mismatch does not come from the tails either. Tails of twice the width (w 16) gave -1.11% against -1.10%. The first inverter's own edges differ when cold: its output bp rises 56 ps later than it falls (226 and 282 ps after the input crossing, against 160 and 164 ps at ss and 125 °C), and the later stages take back only part of it.

## Attempts

1. The deck started in power-down and left it after 0.2 ns, as at power-up. bias_gen's start-up of that time pulled its start node up through a pfet of l 20, and nbias was still below 10 mV after 9 ns, so no output edge came in any sample. A deck long enough for the bias to start would cost many times the present one.
2. The deck gives nbias a start value of 0.78 V beside those of pcp and ncp, as the loop decks do. With the converter of commit 4576ad6 every one of the 30 samples keeps both edges (edge spread 14.3 ps rise and 11.6 ps fall sigma), and the duty error without mismatch is -1.107%.
3. A start-up nfet (nfet_01v8, w 0.42, l 4) from pdb into nbias with its gate on pbias, and no sense branch. It conducts only while pbias stands above nbias by a threshold, which happens only below the operating point, so the multiplier has no other state. The threshold, raised by the body effect, turns it off far below the operating point, however, and from there the multiplier climbs by its own small excess gain at a few nanoamperes. After a 100 ns supply ramp at ss and -40 °C, nbias was still at 0.46 V at 600 ns and reached its point only after about 2.5 µs (bias_gen alone with a pump finger on pcp and ncp, schematic).
4. The same start-up as a native nfet_03v3_nvt, still fed from pdb. It starts in time everywhere, but the powerdown bench then read 2375 µA at tt and 2397 µA at ss flowing back into the supply (`signoff sim signoff/sukvane.toml powerdown --corner tt,ss,ff` on commit 0253135, schematic). Its operating point had fallen into a false high-voltage state of the reference resistor chain (rref1 at -1.7e9 V), which the kit's xhigh_po model allows. Start values on xref and rref1 and a clamp on xref in power-down did not move it. The deck solved normally with no start-up device at all, or with the nfet_01v8 of attempt 3, so the path of the gmin stepping decided it, not a current in the circuit.

## Fix

bias_gen now starts through a native nfet (nfet_03v3_nvt, w 0.42, l 0.9) with its gate on pbias and its source on nbias, fed from vdd through a minimum pfet switch gated by pd. It conducts while pbias stands above nbias by more than its threshold, which with its source at 0.78 V lies between -0.20 V (ff, 125 °C) and +0.16 V (ss, -40 °C) at 1 nA (a DC sweep of the device alone, schematic). That is true only below the operating point, and through the whole of the multiplier's slow low-current stretch. At the operating point pbias sits at least 0.14 V below nbias in each of the 155 ramp runs of the table, so the device is off and leaks at most 1.5 nA (ff, 125 °C, 1.71 V) against the 16 µA of the multiplier there. There is no sense branch, so the start-up draws no standing current, while the old sense branch drew 0.545 µA at tt. The switch turns it off in power-down. The converter deck now starts from no values, since the converter draws only on nbias. Its pump reference lands in the resistor chain's false state in most samples with or without the old start values on pcp and ncp, as it did before.

| Check | Where | Result |
|---|---|---|
| States of the multiplier, loop cut at the gate of xbn2 and swept from 0 to 1 V | tt, ss, ff, ss at -40 °C, ff at 125 °C and 1.71 V; nominal and 30 samples each | one crossing in all 155 sweeps, at nbias 0.751 to 0.861 V; below 0.65 V nbias stays at least 33 mV above the swept gate |
| Operating point with no start value, and from start values at the stuck state (nbias 0.6 V, pbias 0.59 V) and at zero current (nbias 0, pbias at vdd) | converter deck, ss at -40 °C, 30 samples | nbias 0.769 to 0.826 V in all 120 solutions |
| Supply ramped over 100 ns, 2 µs run, 24 follower tails on nbias | the five conditions of the first row, nominal and 30 samples each | all 155 runs end within 0.1 mV of their operating point, and within 5 mV of it by 433 ns |
| nbias, pbias, ncp and pcp | operating point of the pump deck at tt, ss and ff | unchanged to 1 µV |
| Supply current with pd high | powerdown bench | 4.441 µA at tt (4.441 µA before), 4.677 µA at ss, 145.86 µA at ff |
| Edges at ss and -40 °C | converter bench, 30 samples | every sample keeps both edges; duty error without mismatch -0.847% (-0.846% before); edge spread 11.53 ps rise and 9.31 ps fall sigma (11.45 and 9.42 ps before) |
| Edges at tt | converter bench, 30 samples | duty error without mismatch +0.596% (+0.597% before); edge spread 6.31 ps rise and 5.36 ps fall sigma (6.00 and 5.28 ps before) |

The edge spreads moved although no bias did, because ngspice draws every device's mismatch anew when the netlist changes. With the new start-up, nbias in sample 2 of the converter deck moved from 0.801 to 0.808 V, although the multiplier's own devices are unchanged. Without mismatch the converter's edges are the same to 0.01 ps at tt and at ss and -40 °C. For scale, another draw of the old circuit at tt (`--seed 2` on commit 6d06a25) gives 6.48 ps rise and 5.48 ps fall sigma.

The duty error's spread between ss at 125 °C and at -40 °C did not move with the tails or the second stage, which shifts both ends alike, and a 240 kΩ self-bias lost every edge at -40 °C. The spread grew with the tie's strength (3.0% at twice its width, 1.7% at 0.42 wide), but a weaker tie also weakens what the tie-gate fault shows, so it was left alone. Coupling capacitors of 3 x 3 narrowed it from 2.0 to 1.7% (4 x 4 gave no more), and a second-stage pfet of w 1.525 centres it. On commit 2ec253f the duty error without mismatch is -0.846% at ss and -40 °C, +0.845% at ss, +0.597% at tt, and every one of the 30 samples at ss and -40 °C keeps both edges, with edge spreads of 11.5 ps (rise) and 9.4 ps (fall) sigma.

The larger capacitor loads the followers more, and the ring runs 0.37 to 0.48% slower in each of the 30 samples of the phases bench at tt (commit 2ec253f against 4576ad6, schematic). The vco bench at tt on commit e71202a reads 389.4 to 1093.6 MHz, an overlap of 38.8%, a search margin of 1.69%, a hold margin of 37 mV and a least Kvco/f of 0.214 /V, against 390.7 to 1100.4 MHz, 38.7%, 1.99%, 50 mV and 0.214 /V in the README. The vco bench was not rerun on commit 678c68b on the same machine, so how much of the fall in the two margins the capacitor causes is not yet known.

## Runs

`signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40 -j 2` on commits 678c68b, 4576ad6 and 2ec253f, and at tt and ss on 2ec253f, `signoff sim signoff/sukvane.toml phases --corner tt` on 4576ad6 and 2ec253f, `signoff sim signoff/sukvane.toml vco --corner tt` on e71202a, from the schematic, and the decks that these runs wrote, rerun by hand with the tails, the start and the probes changed (not committed).

For the start-up: `signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40 -j 2` on commits 6d06a25 and 1748e9f, `--corner tt` on 6d06a25 and 1748e9f, and on 6d06a25 without mismatch (`--samples 0`, at tt and at ss and -40 °C) and with `--seed 2` at tt; `signoff sim signoff/sukvane.toml powerdown` at tt on 6d06a25 and at tt, ss and ff on 0253135 and 57b1e95; `signoff sim signoff/sukvane.toml pump --corner tt,ss,ff` on 6d06a25, whose decks were rerun for their operating point with the old and the new bias_gen. The states, ramps and operating points of the table come from decks written by hand from the converter deck and from bias_gen alone, with the netlist of commit 57b1e95 and the old one of 6d06a25 (schematic, not committed).
