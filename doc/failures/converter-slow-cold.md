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

Partly fixed. The lost edges are gone from the converter deck. The low-current state of bias_gen is still a solution of its circuit at ss and -40 °C in two samples of 30, which its start-up does not leave, so it belongs to bias_gen. The duty error without mismatch is still outside ±1% at ss and -40 °C.

## Runs

`signoff sim signoff/sukvane.toml converter --corner ss --at temp=-40 -j 2` on commits 678c68b and 4576ad6, from the schematic, and the decks that these runs wrote, rerun by hand with the tails, the start and the probes changed (not committed).
