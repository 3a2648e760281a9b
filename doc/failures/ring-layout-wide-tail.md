# Wide tuned tail against the shared rail

## Seen

With the tuned tail widened to w = 24, l = 1 and drawn as one gate (commit 5baace7), the column grew from 17.6 to 25.6 um and the block from 3593 to 4758 um2. LVS and the ring bench passed, but both DRC decks failed near the tails: Magic reported 56 met1.3b errors (metal1 over 3 um wide closer than 0.28 um to unrelated metal1) and KLayout 8 m1.3ab errors, for example at (17.195, 6.65), (42.795, 4.35) and (55.205, 4.35). The padded tracks within a row also grew with the column, so those nodes carried 10.45 to 10.68 fF against 9.62 to 10.11 fF on the nodes that cross the rows, a spread of 1.06 fF (extracted by `signoff sim signoff/ring_core.toml ring --corner ff -j 1` on that commit).

## Cause

The tuned source reached the rail on metal1 sheets between and beside the fixed fingers. Beside the fingers each sheet is as wide as the space the tail leaves outside them, 1.7 um with the 16 um tail and 5.7 um with the 24 um one. The lower row is the upper row mirrored about the shared rail, so the sheets of both rows and the rail merge into one plate about 5.7 um wide and 4.5 um tall. That plate is wide metal, and the fixed gate bars' metal1 stood 0.16 um from it, under the 0.28 um that wide metal needs.

## Fix

The tuned tail is drawn as two stacked gates of w = 12 (drain, gate, source, gate, drain), so the column keeps its 17.6 um. The shared source leaves on one 0.3 um metal1 run past the right fixed gate, and the sheets beside the fingers are gone, so no metal1 near the tails is wide. The stack stands 1.3 um taller than the single gate, which lengthens the drops of the hops to the other row. The tracks within a row are padded by 3.8 times the stack's rise instead of 4.2 to keep the two kinds of node even (`doc/ring-core-layout.md`).

The first drawing of the stacked tail left the vbn line ending at the old tail's left edge, short of the second column's gate drops, which had moved 2 um to the right with the narrower finger. Magic reported 4 met3.4 errors and KLayout 1 m3.4_a error at the via2 that the drops of stages 2 and 3 share, and LVS found the tuned gates of those two stages on a net of their own. The line now ends at the tuned finger's left edge (`TUNED_X`).
