# Split tails and the hops between the rows

## Seen

The first drawing of the split tails (fixed fingers on vbf next to the shared rail, the tuned tail over them, vbf on metal3 along the fixed gates) passed both DRC decks and LVS at once, but the extraction (`signoff run signoff/ring_core.toml --only drawn -j 2`, nodes summed per net) put 0.6 to 0.8 fF more on the four nodes whose hops cross to the other row (n2, p2, n4, p4: 9.6 to 10.15 fF) and nothing on the four that stay in their row (n1, p1, n3, p3: 8.9 to 9.35 fF, as before). The nodes alternated light and heavy around the ring, which skews the phase spacing. vbf also carried 3.2 fF to vbn, the noisy bias that the fixed tail is meant to stay away from.

## Cause

The fixed fingers under the tuned tail raise the input pairs, the channel and everything above them by the height of the stack, 1.67 um here. A hop within a row climbs from its drain to a track and down to a gate in the same row, so it keeps its length. A hop to the other row passes through the tails of both rows, so its metal2 drops grow by twice the rise and pass over two tail drains and the fixed gates instead of one tail. Of the 0.7 fF about 0.3 fF went to the tail nodes and 0.5 fF to vbf, and vbn gave up to 0.2 fF back. A scratch run without the vbf lines (which does not pass LVS) still left 0.55 to 0.7 fF of it, so most of it follows the drops' length, not the line. The two vbf lines on metal3 ran 0.8 um from the vbn line over the shared rail, on each side of it, over about 18 um.

## Fix

- vbf runs on metal4 over the fixed gates, which took its coupling to vbn from 3.2 to 1.15 fF but only 0.03 to 0.06 fF off the crossing nodes. The via stack's metal3 pad is 0.5 um square, since 0.4 um left it under the 0.24 um2 of met3.6 (8 KLayout and 24 Magic errors).
- The stack has only the gaps the rules need: 0.27 um of diffusion from the fixed fingers to the tuned tail and 0.3 um to the pairs, against 0.5 um under the single tail. That saved 0.2 um of rise and about 0.05 fF a crossing node.
- The tracks within a row are `ROW_PAD` = 4.2 times the rise (7.0 um) longer than their hops. 2.3 times the rise brought the two kinds of node only halfway (0.1 fF a um of track, part of which went to the crossing nodes' own tracks), and 4.2 times evens them: 9.92 fF on average within a row against 9.95 fF between the rows.

The price is 0.7 to 0.9 fF more on every node than the single tail gave (9.66 to 10.14 fF against 8.85 to 9.45 fF). Without `ROW_PAD` the nodes would stay at 8.9 to 10.1 fF, the within-row ones unchanged and the crossing ones 0.7 fF heavier. Bringing the crossing nodes down instead would take a different hop between the rows, for instance gate bars on the inner side of the pairs of stages 1 and 3, so that the hops drop straight onto them without the bridges.
