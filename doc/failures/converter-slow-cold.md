# Phase converter at ss and -40 °C

## Seen

At ss, 1.71 V and -40 °C the converter deck lost every output edge in mismatch samples 12 and 28 of 30, and the duty error without mismatch was -1.10% against ±1% (`signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40` on commit 678c68b, schematic). In sample 12 the follower's output swung only 0.26 V, and rested above its own gate.

## Cause

The lost edges come from the deck's operating point, not from the followers' slew. In samples 12 and 28 the operating point put bias_gen's beta multiplier in a state of almost no current (nbias 0.603 and 0.626 V against 0.77 to 0.82 V in the other samples, pbias 0.592 V, start-up node st at 1.57 V). There pbias sits below nbias, so the start-up device between them injects nothing, and the state held through the 9 ns transient. The follower tails, mirrored from nbias, then carried almost nothing.

The duty error without mismatch does not come from the tails either. Tails of twice the width (w 16) gave -1.11% against -1.10%. The first inverter's own edges differ when cold: its output bp rises 56 ps later than it falls (226 and 282 ps after the input crossing, against 160 and 164 ps at ss and 125 °C), and the later stages take back only part of it.

## Attempts

1. The deck started in power-down and left it after 0.2 ns, as at power-up. bias_gen's start-up pulls its start node up through a pfet of l 20, and nbias was still below 10 mV after 9 ns, so no output edge came in any sample. A deck long enough for the bias to start would cost many times the present one.
2. The deck gives nbias a start value of 0.78 V beside those of pcp and ncp, as the loop decks do. With the converter of commit 4576ad6 every one of the 30 samples keeps both edges (edge spread 14.3 ps rise and 11.6 ps fall sigma), and the duty error without mismatch is -1.107%.

## Fix

The lost edges are gone from the converter deck. The low-current state of bias_gen is still a solution of its circuit at ss and -40 °C in two samples of 30, which its start-up does not leave, so it belongs to bias_gen.

The duty error's spread between ss at 125 °C and at -40 °C did not move with the tails or the second stage, which shifts both ends alike, and a 240 kΩ self-bias lost every edge at -40 °C. The spread grew with the tie's strength (3.0% at twice its width, 1.7% at 0.42 wide), but a weaker tie also weakens what the tie-gate fault shows, so it was left alone. Coupling capacitors of 3 x 3 narrowed it from 2.0 to 1.7% (4 x 4 gave no more), and a second-stage pfet of w 1.525 centres it. On commit 2ec253f the duty error without mismatch is -0.846% at ss and -40 °C, +0.845% at ss, +0.597% at tt, and every one of the 30 samples at ss and -40 °C keeps both edges, with edge spreads of 11.5 ps (rise) and 9.4 ps (fall) sigma.

The larger capacitor loads the followers more, and the ring runs 0.37 to 0.48% slower in each of the 30 samples of the phases bench at tt (commit 2ec253f against 4576ad6, schematic). The vco bench at tt on commit e71202a reads 389.4 to 1093.6 MHz, an overlap of 38.8%, a search margin of 1.69%, a hold margin of 37 mV and a least Kvco/f of 0.214 /V, against 390.7 to 1100.4 MHz, 38.7%, 1.99%, 50 mV and 0.214 /V in the README. The vco bench was not rerun on commit 678c68b on the same machine, so how much of the fall in the two margins the capacitor causes is not yet known.

## Runs

`signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40 -j 2` on commits 678c68b, 4576ad6 and 2ec253f, and at tt and ss on 2ec253f, `signoff sim signoff/sukvane.toml phases --corner tt` on 4576ad6 and 2ec253f, `signoff sim signoff/sukvane.toml vco --corner tt` on e71202a, from the schematic, and the decks that these runs wrote, rerun by hand with the tails, the start and the probes changed (not committed).
