# Fine pump gating widened the dead zone

## Seen

The fine pump's switches were first driven straight by the precharge detector, with an enable switch between the pump's output and vctrl. In coarse mode the detector's pulses still switched the pump, so its output node ran to a rail behind the open enable switch and shared its charge into vctrl at the hand-over. Gating the pulses instead (a nand2_1 on the true output and a nor2_1 on the complement, both with the enable, and the switches straight onto vctrl) raised the fine-path dead zone from 4.85 ps to 22 ps at tt.

## Cause

The nor2_1 rises slowly through its two series pfets into the switch and steering gates. On a pulse of about 160 ps, which is the width that both outputs give near zero offset, the steering device was still partly on when the pulse ended, so short pulses lost charge against long ones. The outer branches of the charge curve then crossed zero 20 ps apart.

## Fix

The gates are nand2_2 and nor2_2. With them the pfd bench reads a dead zone of 0 ps at every corner.

| Corner | Dead zone (ps) | Centre (ps) | Gain (uA) | Shortest fine pulse (ps) |
|---|---|---|---|---|
| tt | 0 | -3.9 | 22.4 | 153.7 |
| ss | 0 | -18.3 | 16.9 | 263.2 |
| ff | 0 | 4.7 | 28.3 | 92.4 |

A nand2_1 with an inverter for the other phase, as in the coarse pump, also read 0 ps at tt but nearly doubled the detector gain within 20 ps of zero. The bleed is removed, since no corner's dead zone reaches 10 ps.

## Run

The pfd bench at tt, with copies of the deck for each gate choice, then `signoff sim signoff/sukvane.toml pfd` at tt, ss and ff.
