# Tuning deck's operating point not found at ff, 1.71 V and -40 °C

## Seen

In the hold sweep of the ff crossing (1.71 V), the search deck at -40 °C solved its first two points and then ran for over five minutes on the third (band 0, vctrl 1.14 V) without writing a waveform. The log showed gmin and source stepping failing and the transient operating point taking over.

## Cause

The deck started the ring off balance with `.ic` at p1 = VDD - 0.7 V and n1 = VDD. With the narrower loads and the larger tail current at the top of the window, no operating point meets both values at that corner, so Newton iteration did not converge. The same deck without the `.ic` line converged in 10 s.

## Fix

The deck now starts the ring 0.2 V off balance (p1 = VDD - 0.4 V, n1 = VDD - 0.2 V). The operating point of that case is then found at once, the first rising edge of ph0 comes 0.45 ns into the run, and the point reads 617 MHz. The small kick has a weakness of its own: at ss, 1.71 V and -40 °C it left band 5 at vctrl 0.8 V with no edge at all. A point that does not start is therefore run once more, alone, with the 0.7 V kick, and the bench fails if it still gives no frequency.

## Run

The stuck search deck of the vco bench, run alone at ff, 1.71 V, -40 °C, with the original start, without `.ic`, and with kicks of 0.4 V and 0.2 V, then the vco bench at tt, ss and ff with the 0.2 V kick.
