# Wiring load of the ring layout's channel

## Seen

The extracted ring ran far slower than its schematic. At mid-rail band 15 ran at 0.51 to 0.53 of the schematic's frequency (393.6 against 767.1 MHz at ss) and band 0 at about 0.7. Summed over its extracted capacitors, every ring node carried 20.7 to 21.2 fF of wiring, where the schematic runs carried a wire estimate of about 4 fF. The extracted runs carried that estimate as well (see the section on it below).

## Cause

Every ring node had a metal3 track over the full 55 um of the stages, in a channel of ten tracks at a 0.64 um pitch (0.34 um wide, 0.3 um apart), in the order vbn, n1, p1, n2, p2 and so on. Each ring track coupled about 6.4 fF to each neighbour, and n1 sat next to p1, n2 next to p2 and so on, so the largest coupling was between complementary nodes, where it counts about twice. A node only needs to reach the next stage's inputs, but with the stages in the order 1, 2, 3, 4 the hop from stage 4 back to stage 1 crosses the whole row, and equal tracks meant full-width tracks.

## Fix

The stages are placed in the order 1, 2, 4, 3, with stage 3 mirrored, so no hop spans more than two columns and the longest one is 29.7 um. Each ring node has its own 30.1 um track on metal3, centred on its hop, at a 1.2 um pitch and in phase order (n1 to n4, then p1 to p4), so neighbours are 45 degrees apart and complements four rows apart. vbn and vbp moved out of the channel onto metal3 over the lower vss rail and the vdd rail. Each bank joins its top plates on one via3 column and a 0.4 um metal4 strap instead of two columns and 0.8 um, which took another 0.5 fF off each node. The block grew from 65.8 x 37.0 to 65.8 x 41.0 um.

The figures come from `make gds`, `signoff run signoff/ring_core.toml --only drc,lvs,pex,faults -j 1` and `signoff extract signoff/ring_core.toml ring_core`, with the extracted capacitors summed per node, and from `signoff sim signoff/ring_core.toml ring --corner CORNER -j 1` at each corner. The earlier drawing is commit 6fb1c4b and the new one commit d062d00. Both are extracted layouts.

| Figure | Before | After |
|---|---|---|
| Wiring on each ring node (fF) | 20.7 to 21.2 | 10.8 to 12.0 |
| Coupling between complementary nodes (fF) | 6.4 | 0.5 to 0.7 |
| Wiring of the whole block (fF) | 278.1 | 241.7 |
| Area (um2) | 2436.9 | 2694.8 |
| Band 15 at mid-rail, tt / ss / ff (MHz) | 532.4 / 393.6 / 690.5 | 741.4 / 558.5 / 973.8 |
| Band 0 at mid-rail, tt / ss / ff (MHz) | 327.3 / 221.3 / 451.4 | 400.9 / 267.7 / 564.6 |

Two variants were tried and dropped. A 1.6 um track pitch left the nodes at 11.3 to 12.4 fF in a block 2.8 um taller, because the substrate takes the coupling that the neighbours give up. Ring tracks on metal4 saved 0.3 fF and needed larger metal3 pads at the via stacks.

The wiring is still about three times the schematic's 4 fF estimate. About 2.5 to 3.1 fF goes to vss and 1.6 to 1.9 fF to vdd, mostly from the node strap, the pair and load drains and the bank, and 1.5 fF to the bank's own bottom plates. Band 15 at ss reaches 616.0 MHz at the window's top against the 800 MHz row. Placing the stages in two rows would make every hop one column and about halve the track length, and a bank with less metal4 over the switch sources would cut the vss share. Recentring the band plan on the extracted ring is the other way to close the row.

## How much the band plan must move

Extra capacitance on every ring node of the schematic shows how far band 15 is from its row. These runs used `signoff sim signoff/ring_core.toml ring --corner ss --schematic -j 1` on scratch copies of commit c196e69 whose `ring_core` had one more MIM capacitor from each ring node to vss, and one copy with the tails 1.3 times as wide. The figures are band 15 at mid-rail at ss, on the schematic, and every row also carried the bench's 4 fF estimate.

| Schematic change | Band 15 at mid-rail (MHz) | Carried to 1.3 V (MHz) |
|---|---|---|
| none | 767.1 | 845.9 |
| 1.41 x 1.41 um MIM on every node (about 4 fF) | 648.4 | 715.0 |
| 2 x 2 um MIM on every node (about 8 fF) | 571.8 | 630.6 |
| 2 x 2 um MIM and tails of w 15.6 | 639.1 | 704.8 |

About 4 fF more on a node takes 15% off band 15, so band 15 sees about 25 fF on each node in the schematic with its estimate. The extracted runs carried the same estimate, so the folded drawing added its whole 10.8 to 12.0 fF to that, not 7 to 8 fF as first read, and cost about 27%. That is less than the schematic runs above suggest for 11.5 fF to vss (about a third), probably because part of the wiring couples ring nodes to each other. The tails 1.3 times as wide gave back only 12%. Band 15 at ss needs about 30% more speed on the folded drawing to reach 800 MHz with a few percent of margin, so the drawing alone can't close the row. The ring must be recentred as a whole: less fixed capacitance on each node (the off band switches' drains, the load and pair drains), more tail current within the power row, and band capacitors scaled so that band 0 still reaches 600 MHz at ff. Every such change moves the vco rows at every corner, so it goes with the extracted vco bench.

## Two rows of stages

### Seen

After the folding above, every ring node still carried 10.8 to 12.0 fF of extracted wiring, and band 15 at mid-rail ran at 0.73 of the schematic at ss (558.5 against 767.1 MHz).

### Cause

In one row a four-stage ring always has a hop of two columns, so every node had a 30.1 um metal3 track. A run with every track 10 um longer (commit c31c3af, not kept) added 1.5 to 1.9 fF to each node, most of it to the neighbouring tracks. Each node strap also climbed past its load and the vdd rail on metal2 to reach its bank.

### Fix

The stages stand in two rows of two (stages 1 and 2 over stages 4 and 3), the lower row mirrored about a shared vss rail, so every hop spans one column or one row. The hops within a row have 16.5 um tracks in a channel of three tracks. The hops between the rows have a 2.9 um track to the gap between the input pairs, a metal2 drop and a metal3 bridge over a tail. When those links ran along the shared rail on metal2 (commit 65684b2), the nodes that used them carried 2.5 to 3.0 fF to vss, against 1.9 to 2.3 fF with the bridges (commit 8fc2d3c), which give part of it back to the tail node. Each bank's metal4 strap now comes down to the load drain, which took about 0.2 fF off each node, the strap is 0.34 um wide instead of 0.4, and vbn ends at the second column's tail. The resistor moved under the lower row as seven segments of l = 25 um, and the block went from 65.8 x 41.0 to 41.4 x 65.5 um.

The figures come from `make gds`, `signoff run signoff/ring_core.toml --only drc,lvs,pex,faults -j 1` and `signoff extract signoff/ring_core.toml ring_core`, with the extracted capacitors summed per node, and from `signoff sim signoff/ring_core.toml ring --corner CORNER -j 1` at tt, ss and ff in turn. The one-row drawing is commit c31c3af and the two-row one commit be61b2d. Both are extracted layouts.

| Figure | One row | Two rows |
|---|---|---|
| Wiring on each ring node (fF) | 10.8 to 12.0 | 8.0 to 8.8 |
| To other ring nodes (fF) | 2.8 to 4.9 | 1.3 to 2.2 |
| To vss (fF) | 2.5 to 3.1 | 1.7 to 2.4 |
| To vdd (fF) | 1.6 to 1.9 | 1.45 to 1.9 |
| Wiring of the whole block (fF) | 241.7 | 246.3 |
| Area (um2) | 2694.8 | 2709.0 |
| Band 15 at mid-rail, tt / ss / ff (MHz) | 741.4 / 558.5 / 973.8 | 778.4 / 587.5 / 1025.3 |
| Band 0 at mid-rail, tt / ss / ff (MHz) | 400.9 / 267.7 / 564.6 | 412.5 / 274.7 / 583.4 |
| Band 15 window end, tt / ss / ff (MHz) | 809.6 / 616.0 / 1052.9 | 850.1 / 647.9 / 1108.6 |
| Band 0 window end, tt / ss / ff (MHz) | 367.1 / 247.6 / 511.9 | 377.8 / 254.0 / 529.0 |

Band 15 gained 5.0 to 5.3%, less than the 2.6 to 3.8 fF taken off each node would suggest from the schematic runs above. Probably this is because 1.3 to 3.6 fF of it was coupling between ring nodes 45 degrees apart, which loads a node less than the same capacitance to a rail. The 7 fF aimed at was not reached. The bank now dominates what is left: without the banks (scratch extractions of commit 8fc2d3c by Magic alone, which do not pass LVS) the nodes carried 5.5 to 6.4 fF, so each bank adds about 2.8 fF, about 1.4 fF of it to its own bottom plates in proportion to their sides and about 0.8 fF to vss, most likely from the metal4 strap over the 2 um switch gaps between the capacitors, since removing the switches under it saved only 0.04 fF. Moving the switches beside the capacitor stack, so that the capacitors can stand 0.84 um apart, would shorten that strap by about 3.5 um. The bottom plate share scales with the band capacitors themselves.

## Wire estimate in these figures

Every band figure above, extracted or schematic, came from a ring bench deck that placed a 1.41 x 1.41 um MIM capacitor of about 4 fF on every ring node (`ring-bench-wire-estimate.md`). The comparisons between drawings hold, because every drawing carried the same estimate. The extracted wiring came on top of the estimate, though, not in place of it, so every drawing ran slower in these tables than it would on its own wiring. The ratios to the schematic compare runs that both carried it, so they understate how much the wiring slows a ring without it. The two-row drawing with the earlier sizes (commit be61b2d), rerun with the same bench without the estimate, gives the first column of the table below.

## Resized ring

### Seen

Without the estimate the two-row drawing still missed band15_reach at ss, with 754.2 MHz at 1.3 V against 800 MHz. As the schematic runs above show, the drawing alone could not close the row.

### Fix

The ring was resized to the recentred band plan (`ring-recentre.md`) in commit 37d7f74, and commit 8f1614c scaled its band capacitors to 1.42 times their first areas. The 16 um tails need stage columns 17.6 um apart instead of 13.6, so the tracks within a row grew from 16.5 to 20.5 um, while the hops between the rows kept their 2.9 um tracks and their bridges. The larger capacitors made each bank 1.61 um taller, and the block grew from 41.4 x 65.5 to 49.35 x 68.7 um.

The wiring figures come from `signoff run signoff/ring_core.toml --only drawn -j 1`, with the extracted capacitors summed per node, and the band figures from `signoff sim signoff/ring_core.toml ring --corner CORNER -j 1` at tt, ss and ff in turn, without the estimate. The earlier column is the two-row drawing of commit be61b2d, whose band figures come from its rerun without the estimate, and the resized one is commit 04aea52, whose ring is that of commit 8f1614c. Both are extracted layouts.

| Figure | Two rows, earlier sizes | Resized |
|---|---|---|
| Wiring on each ring node (fF) | 8.0 to 8.8 | 8.8 to 9.4 |
| To other ring nodes (fF) | 1.3 to 2.2 | 1.4 to 2.1 |
| To vss (fF) | 1.7 to 2.4 | 2.2 to 2.5 |
| To vdd (fF) | 1.45 to 1.9 | 1.55 to 1.9 |
| To its own bank's bottom plates (fF) | 1.39 | 1.63 |
| Wiring of the whole block (fF) | 246.3 | 255.7 |
| Area (um2) | 2709.0 | 3392.1 |
| Band 15 at mid-rail, tt / ss / ff (MHz) | 873.7 / 683.9 / 1126.6 | 1132.1 / 919.2 / 1449.9 |
| Band 0 at mid-rail, tt / ss / ff (MHz) | 439.9 / 295.9 / 617.4 | 459.2 / 308.6 / 642.9 |
| Band 15 window end, tt / ss / ff (MHz) | 954.1 / 754.2 / 1218.1 | 1236.3 / 1013.7 / 1567.6 |
| Band 0 window end, tt / ss / ff (MHz) | 402.8 / 273.7 / 559.8 | 420.5 / 285.4 / 582.9 |

The resized ring meets band15_reach at every corner, with 1013.7 MHz at ss, and band0_reach with 582.9 MHz at ff, so the band15_reach row left `signoff/pending`. Its wiring grew by 0.4 to 0.9 fF a node, from the longer tracks within a row and the larger plates. Band 15 still gained 29 to 34% at mid-rail, from the tails' third more current and the quarter-width band switches, which take about 3 fF of off-drain load off each node. The 7 fF aimed at for the wiring is not reached, and with the resized ring it is no longer needed for the band rows.
