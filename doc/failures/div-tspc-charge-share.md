# Divider lost a state to charge sharing

## Seen

The first div678 divided by 6 when set to 7 and by 7 when set to 8, at tt and a 1 GHz clock. Divide by 6 was right. The counter skipped the all-zero state: from Q = 0001 it went straight to 1000. The first-stage node of flop 1 (x1), which must stay low through that edge, rose to 1.13 V while the clock was high, and flop 1 captured a one.

## Cause

The clocked pfet of the AOI22 input gate sat at the top of its pfet stack, next to the supply. The stack's inner nodes charge to the supply while the clock is low. At the edge, s4 fell 50 ps after the clock, turned on its pfet and shared the charge of the inner nodes onto x1, which nothing holds while the clock is high. The flop 3 gate had the same order.

## Fix

In both clocked input gates the clocked pfet now sits next to the output node, so x1 and x3 are cut off from the stack while the clock is high. All three ratios then counted right at tt, 1 GHz.

## Run

The divider check deck in the run folder, tt, 1.8 V, 27 °C, 1 GHz clock, 30 cycles, with the four flop outputs sampled after every edge.
