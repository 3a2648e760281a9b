# Ring core layout

The ring core (`circuits/ring_core.spice`) is drawn by `layout/ring_core.py` with gdstk, from the kit's layers and rules alone. The device primitives (transistor stacks with side gate bars, tap rows and columns, vias, the MIM capacitor and the xhigh_po segment) are in `layout/devices.py`. A sheet there can draw mirrored about a horizontal line, which is how the lower row is drawn by the same code as the upper one. You build the GDS with `make gds`, which writes `build/gds/ring_core.gds`. It needs `$PDK_ROOT/sky130A` and stops without it.

![Ring core layout](plots/ring_core_layout.png)

The plot is generated from the GDS by `make layout-plot` (`scripts/plot_layout.py`), so renew it after every change to the drawing.

## Floorplan

The block is 49.35 x 75.42 um. The four stages stand in two rows of two columns on a 17.6 um pitch, stages 1 and 2 in the upper row and stages 4 and 3 in the lower row. The lower row is the upper row mirrored about the shared vss rail, so the tails of the two rows face each other across that rail. From the shared rail upward, each row holds:

- the shared vss rail with its substrate tap, and the vbn line on metal3 over it, drawn once for both rows,
- the fixed tail as two fingers next to the rail, with the row's vbf line on metal4 along their gates,
- the tuned tail over them as two stacked gates and, above it, the input pairs,
- a channel of three metal3 ring tracks at a 1.6 um pitch,
- the lvt loads in an n-well under the row's own vdd rail, and the vbp line on metal3 over that rail,
- the row's four capacitor banks, each over its own node, and the row's outer vss rail.

Each column is 17.6 um wide, as wide as a 16 um tuned finger needs, and the 12 um fingers of the tuned tail are centred in it. The input pairs and the loads stand 2 um in from the column's edge (`INSET` in `layout/ring_core.py`), centred over the tail. Each load keeps its outer edge, so the 3.5 um loads grow towards the column's centre.

### Tails

Each stage's tail node has two tails in parallel, as in `circuits/ring_core.spice`. Their sizes are the constants at the top of `layout/ring_core.py` (`TUNED_W`, `TUNED_L`, `TUNED_NF`, `FIXED_W`, `FIXED_L`, `FIXED_NF`), and the pairs, the loads and every height above the tails follow from them. The column grows only once a tuned finger is wider than 16 um.

- The fixed tail (w = 10, l = 0.5, gate vbf) is two fingers of w = 5 next to the shared rail, mirrored about the column's centre, with their gate bars outside and a 1 um gap between them. Their sources lie on the rail. Each gate bar reaches the row's vbf line through a via1, via2 and via3 stack. The schematic's fixed tails carry nf = 2 to match. The fingers fit between the column's drops for a fixed width of about 9.6 to 14 um; the script stops with a message outside that range.
- The tuned tail (w = 24, l = 1, gate vbn) is two gates of w = 12 stacked as drain, gate, source, gate and drain, 0.27 um of diffusion above the fixed fingers, with the input pairs 0.3 um above it. Both gates share one bar on the left, which drops to the vbn line. The shared source leaves on metal1 past the right fixed gate and runs down to the rail 0.2 um outside that gate's bar. The upper drain carries the pairs' sources, the lower drain is joined to both fixed drains by a metal1 sheet over each finger, and two metal2 jumpers over each fixed finger join the two tuned drains. The schematic's tuned tails carry nf = 2 to match, and the script stops on an odd `TUNED_NF`.

The stack raises the pairs and everything above them by 2.97 um (`STACK_RISE`), so the block is 5.94 um taller than with the single 16/0.5 tail. The tuned tail drawn as one 24 um gate kept the rise at 1.67 um but needed a 25.6 um column (`doc/failures/ring-layout-wide-tail.md`). The two vbf lines (one a row, like vbp) run on metal4 to the second column's fixed fingers and are joined by a metal4 link left of the stages (`VBF_X`), over the start of the vbn line. On metal3 they carried 3.2 fF to vbn, on metal4 1.15 fF (`doc/failures/ring-layout-split-tail.md`).

The 0.5 pF voff gate capacitor stands left of stage 1, and the eight-finger voff diode (w = 7 um a finger) left of stage 4. The voff resistor lies under the lower row as seven straight xhigh_po segments of l = 25 um, joined in series by metal1 at alternate ends. The four band inverters stand left of the upper banks, each level with its band line. Every band line runs on metal2 under the banks of both rows, and a metal3 riser left of the block joins the upper and the lower line of each bit. The two vbp lines are joined on metal3 left of the stages. The vdd rails are joined on metal2 at the right edge together with the resistor's vdd end, and the three vss rails on a second metal2 line beside it.

Stages 2 and 4 are drawn mirrored, with their p node on the left, so every hop within a row and every hop between the rows keeps its side. The ring inverts between stage 4 and stage 1, so the two hops of stage 4 change sides. Each stage is otherwise symmetric about its column's centre.

Every ring node has a metal2 strap from its input-pair drain to its load drain, where its bank's metal4 strap comes down to meet it through a via2 and via3 stack. The hops take one of two routes:

- The hops 1 to 2 and 3 to 4 stay in their row on one metal3 track each, n on the lowest track and p on the top track. Every such track is 31.75 um long: the longer hop (20.1 um) plus the via enclosure, plus `ROW_PAD` (11.29 um, 3.8 times the stack's rise). The padding evens these nodes with the hops to the other row, which cross the taller tails of both rows (`doc/failures/ring-layout-split-tail.md`). Each track is centred on its hop, as far as the block's edges let it.
- The hops 2 to 3 and 4 to 1 cross to the other row. Each runs on the middle track from its strap to the gap between the input pairs (2.9 um), drops on metal2 and crosses one tail on a metal3 bridge 2.77 um from the shared rail, over the tuned tail's lower gate, to the next stage's gate drop. The bridges are 5.4 um long for stage 2's hops and 6.2 um for stage 4's. The two bridges of stage 2 lie over stage 2's own tail. Stage 4's hops change sides, so one bridges over stage 4's tail and the other over stage 1's tail, which keeps them from crossing on one layer.

The track lengths are those that `track_spans()` and the hop geometry of `layout/ring_core.py` give on commit 6089008. The split and stacked tails left the bridges as they were (`BRIDGE_Y`) and lengthened the metal2 drops of every crossing hop by twice the stack's rise, 5.94 um over the single tail.

The bridges keep the hops between the rows off the shared rail. Along the rail on metal2 (commit 65684b2) they put 2.5 to 3.0 fF on vss, against 1.9 to 2.3 fF with the bridges (commit 8fc2d3c). vbn stops at the second column's tail so that it does not run beside that column's bridges.

Every bank is one cell (`ring_bank`), placed at its node's strap with the same orientation on every node of a row and mirrored in the lower row. From its foot it holds bits 3, 2, 1 and 0 on slots 2 um apart, each a switch with its capacitor above it. The switches are 0.42, 0.84, 1.68 and 3.36 um wide for bits 0 to 3, as wide as their capacitors are large, and share a right edge 0.88 um from the strap, flush with the smallest plate's bottom plate. The top plates reach metal4 through one via3 column and join on a 0.34 um metal4 strap down the bank's centre, which continues over the vdd rail to the load drain. Each switch drain reaches its bottom plate through a via1 and via2 stack on a metal3 tab below the capm, since via2 may not sit under it. A vss tap column 1.36 um from the strap carries the switch sources. At the earlier 1.275 um the first drawing with the resized switches put their diffusion 0.245 um from the tap, under the 0.27 um of difftap.3, and KLayout reported 32 errors and Magic 432. The outer vss rail is placed from the slot heights, 18.78 um above the lowest band line (16.8 um with the earlier capacitors), so it follows the capacitors when they are resized.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Place |
|---|---|---|
| vss | metal1 | shared vss rail between the rows (the outer rails join it on metal2 at the right edge) |
| vdd | metal1 | upper vdd rail (the lower one joins it on metal2 at the right edge) |
| vbn | metal3 | line over the shared vss rail |
| vbf | metal4 | upper row's line over the fixed tails, at its left end |
| vbp | metal3 | line over the upper vdd rail |
| n1 to p4 | metal3 | left end of the node's own track |
| band0 to band3 | metal1 | between the gate bars of each band inverter |

## Results

### Stacked tuned tail

These figures come from `make gds` and `signoff run signoff/ring_core.toml -j 2 --out build/signoff-ring` on commit 6089008, with the tuned tails at w = 24, l = 1, nf = 2 and the bias of commit 5baace7. The run ended SIGNOFF PASS. The wiring of each node is summed from the netlist of its pex check (`netlists/ring_core.spice` in the run's folder), over every extracted capacitor on the node, and the ring bench ran on the same extracted netlist.

| Check | Result |
|---|---|
| Magic DRC, full rules, and KLayout, kit deck | 0 errors |
| LVS, Magic and netgen | circuits match uniquely, 124 devices and 58 nets on each side |
| Block | 49.35 x 75.42 um, columns 17.6 um apart |
| Area (ring_core.area_um2) | 3721.7 um2 |
| Wiring capacitance (ring_core.wiring_fF) | 311.9 fF |
| Planted fault (ring_switch_open) | caught by lvs, 90 nets in the layout against 58 |

| Corner | Band 0 at VDD/2 (MHz) | band0_reach, at most 600 (MHz) | Band 15 at VDD/2 (MHz) | band15_reach, at least 800 (MHz) |
|---|---|---|---|---|
| tt | 428.3 | 392.2 | 1018.0 | 1111.7 |
| ss | 285.2 | 263.8 | 810.4 | 893.8 |
| ff | 602.6 | 546.4 | 1315.1 | 1421.9 |

| Node | Hop | Split tails 16/1, commit e2903c9 (fF) | One 24 um gate, 25.6 um column (fF) | Stacked tail (fF) | To other ring nodes (fF) | To the tail nodes (fF) | To vbn (fF) | To vbf (fF) |
|---|---|---|---|---|---|---|---|---|
| n1 | within the row | 9.76 | 10.45 | 10.41 | 2.50 | 0.87 | 0.45 | 0.05 |
| p1 | within the row | 10.01 | 10.64 | 10.50 | 2.14 | 0.66 | 0.01 | 0.01 |
| n2 | to the other row | 9.66 | 9.62 | 10.32 | 1.89 | 1.51 | 0.32 | 0.28 |
| p2 | to the other row | 9.91 | 9.89 | 10.45 | 1.85 | 1.51 | 0.62 | 0.28 |
| n3 | within the row | 9.98 | 10.68 | 10.50 | 2.33 | 0.89 | 0.49 | 0.09 |
| p3 | within the row | 9.93 | 10.56 | 10.50 | 2.14 | 0.66 | 0.02 | 0.01 |
| n4 | to the other row | 10.14 | 10.11 | 10.62 | 1.98 | 1.50 | 0.84 | 0.26 |
| p4 | to the other row | 10.08 | 10.07 | 10.47 | 1.91 | 1.56 | 0.58 | 0.20 |

The middle column is the single 24 um gate of commit 5baace7, which failed DRC (`doc/failures/ring-layout-wide-tail.md`). Its wiring is summed from the extracted netlist of `signoff sim signoff/ring_core.toml ring --corner ff -j 1` on that commit, whose band0_reach at ff was 549.2 MHz. There the nodes within a row carried about 0.6 fF more than those that cross the rows, because the wider column lengthens their tracks and not the hops between the rows.

With the stacked tail the nodes within a row carry 10.48 fF on average and those that cross the rows 10.47 fF, and the eight nodes spread over 0.30 fF (0.48 fF with the 16/1 tail). Every node carries about 0.5 fF more than with the 16/1 tail, the price of the 1.3 um taller stack. n4 is the heaviest node and carries the most to vbn (0.84 fF). Stage 4's hops cross on the longer 6.2 um bridges over a tuned gate. `ROW_PAD` was set from scratch runs of `signoff run signoff/ring_core.toml --only drawn -j 2` on the same drawing: at 4.2 times the rise the nodes within a row carried 10.60 fF on average against 10.47 fF, at 3.5 times 10.38 fF, and at 3.8 times they even out. The rest of each node's wiring goes to vss (2.29 to 2.86 fF) and to vdd (1.54 to 2.13 fF).

vbf carries 11.7 fF of wiring, 6.6 fF of it to vss, 2.2 fF to the tail nodes, 1.2 fF to the ring nodes and 1.58 fF to vbn. vbn carries 22.2 fF, 10.3 fF to vss, 6.8 fF to the tail nodes and 3.3 fF to the ring nodes (14.9 fF with the 16/1 tail). The 7.3 fF of growth was not traced to shapes. The tuned gates are 1.5 times as wide as before, and each shared gate bar is 2.3 um tall. Each tail node carries 7.6 to 8.1 fF, 3.3 fF of it to vss.

### Split tails

These figures come from `signoff run signoff/ring_core.toml -j 2 --out build/signoff-ring` on commit d4b1d04, whose drawing and ring netlist are those of commit e2903c9 (split tails) and whose ring bench ties the ring's vbf to vco_ctrl's vbn (below). The run ended SIGNOFF FAIL on band0_reach at ff alone. The wiring of each node is summed from the netlist of its pex check (`netlists/ring_core.spice` in the run's folder), over every extracted capacitor on the node.

| Check | Result |
|---|---|
| Magic DRC, full rules, and KLayout, kit deck | 0 errors |
| LVS, Magic and netgen | circuits match uniquely, 124 devices and 58 nets on each side |
| Block | 49.35 x 72.82 um |
| Area (ring_core.area_um2) | 3593.4 um2 |
| Wiring capacitance (ring_core.wiring_fF) | 305.5 fF |
| Planted fault (ring_switch_open) | caught by lvs, 90 nets in the layout against 58 |
| band0_reach (at most 600 MHz), tt / ss / ff | 429.9 / 296.3 / 611.6 MHz, missed at ff |
| band15_reach (at least 800 MHz), tt / ss / ff | 1196.7 / 952.2 / 1551.9 MHz, met |

| Node | Hop | Single tail, commit b6cd5e4 (fF) | Split tails, no padding (fF) | Split tails, commit e2903c9 (fF) | To other ring nodes (fF) | To the tail nodes (fF) | To vbf (fF) |
|---|---|---|---|---|---|---|---|
| n1 | within the row | 8.88 | 8.93 | 9.76 | 2.03 | 0.84 | 0.08 |
| p1 | within the row | 9.34 | 9.36 | 10.01 | 1.88 | 0.67 | 0.03 |
| n2 | to the other row | 8.85 | 9.56 | 9.66 | 1.60 | 1.30 | 0.28 |
| p2 | to the other row | 8.99 | 9.69 | 9.91 | 1.88 | 1.29 | 0.28 |
| n3 | within the row | 9.27 | 9.33 | 9.98 | 2.18 | 0.85 | 0.11 |
| p3 | within the row | 9.15 | 9.19 | 9.93 | 1.71 | 0.67 | 0.03 |
| n4 | to the other row | 9.45 | 10.06 | 10.14 | 1.96 | 1.29 | 0.26 |
| p4 | to the other row | 9.32 | 10.05 | 10.08 | 1.69 | 1.31 | 0.21 |

The middle column is the same drawing with `ROW_PAD` = 0, extracted the same way as a scratch run. With the padding the nodes within a row carry 9.92 fF on average and those that cross the rows 9.95 fF, and the eight nodes spread over 0.48 fF (0.60 fF with the single tail), but every node carries 0.7 to 0.9 fF more than with the single tail. The rest of each node's wiring goes to vss (2.33 to 2.63 fF), to vdd (1.55 to 2.07 fF), to its own bank's bottom plates (1.74 fF) and to vbp and vbn (0.50 to 1.00 fF together).

vbf carries 12.2 fF of wiring, 7.7 fF of it to vss, 1.9 fF to the tail nodes, 1.3 fF to the ring nodes and 1.15 fF to vbn. vbn carries 14.9 fF, 6.8 fF to vss, 4.3 fF to the tail nodes and 2.3 fF to the ring nodes (9.3 fF in all with the single tail). Each tail node carries 7.7 to 8.2 fF (4.6 to 4.9 fF with the single tail), 4.3 fF of it to vss.

The ring bench ran on the extracted ring with vbf on vco_ctrl's vbn, a temporary tie in `sukvane/benches/ring_core.py` (commit d4b1d04) until vco_ctrl gains its vbf output. With both tails on vbn the stage carries more current than the single 16/0.5 tail did, so every band is faster than in the table below: band 0 at mid-rail reached 469.4 / 320.4 / 674.5 MHz at tt / ss / ff and band 15 1095.9 / 863.4 / 1435.3 MHz. The schematic alone (`signoff sim signoff/ring_core.toml ring --corner ff --schematic -j 1`) gave band 0 750.8 MHz at mid-rail and 680.8 MHz at 0.5 V at ff, against 601.6 MHz with the single tail, so the miss comes from the circuit with this tie, not from the drawing, whose wiring takes band 0 to 0.90 of the schematic as before. The sizes were left as they are. vco_ctrl's vbf diode will move these figures.

### Single tail

These figures come from `signoff run signoff/ring_core.toml -j 3` and `signoff extract signoff/ring_core.toml ring_core` on commit b6cd5e4, whose ring netlist and drawing are those of commit 0e6a715 (binary switches and capacitors). The run ended SIGNOFF PASS. They are extracted-layout figures. The wiring of each node below is summed from the netlist of the pex check (`netlists/ring_core.spice` in the run's folder), which is the same netlist that `signoff extract signoff/ring_core.toml ring_core` writes to `build/extracted/`.

| Check | Result |
|---|---|
| Magic DRC, full rules | 0 errors |
| KLayout, kit deck (sky130A_mr.drc, FEOL, BEOL, off-grid) | 0 errors |
| LVS, Magic and netgen | circuits match uniquely, 119 devices and 57 nets on each side |
| Block | 49.35 x 69.47 um |
| Area (ring_core.area_um2) | 3428.6 um2 |
| Wiring capacitance (ring_core.wiring_fF, sum of extracted capacitors) | 275.8 fF |
| Planted fault (ring_switch_open) | caught by lvs, 89 nets in the layout against 57 |

The fault's patch (`tests/faults/ring_switch_open.patch`) was rebased on the resized bank, and the run above caught it.

The wiring on each ring node, summed over every extracted capacitor on it, is given below beside the two-row drawing with the earlier sizes (commit be61b2d, extracted the same way).

| Node | Hop | Earlier sizes (fF) | Commit 8f1614c (fF) | This drawing (fF) | To other ring nodes (fF) | To its bottom plates (fF) |
|---|---|---|---|---|---|---|
| n1 | within the row | 7.97 | 8.79 | 8.88 | 1.63 | 1.74 |
| p1 | within the row | 8.39 | 9.25 | 9.34 | 1.80 | 1.74 |
| n2 | to the other row | 8.34 | 8.77 | 8.85 | 1.46 | 1.74 |
| p2 | to the other row | 8.35 | 8.90 | 8.99 | 1.61 | 1.74 |
| n3 | within the row | 8.25 | 9.18 | 9.27 | 2.12 | 1.74 |
| p3 | within the row | 8.24 | 9.07 | 9.15 | 1.42 | 1.74 |
| n4 | to the other row | 8.83 | 9.36 | 9.45 | 1.84 | 1.74 |
| p4 | to the other row | 8.75 | 9.24 | 9.32 | 1.67 | 1.74 |

The binary capacitors of commit 0e6a715 add about 0.08 fF of bottom-plate edge to every node over commit 8f1614c. The paragraph below breaks down the wiring of commit 8f1614c.

The rest of each node's wiring goes to vss (2.22 to 2.49 fF), to vdd (1.55 to 1.92 fF), to bottom plates (1.66 fF on every node, 1.63 fF of it to its own bank's bits 3 to 0 at 0.67, 0.46, 0.32 and 0.18 fF, against 1.39 fF with the earlier capacitors), to the tail node of its own stage (0.52 to 0.81 fF) and to vbp and vbn (0.43 to 0.89 fF together). The nodes whose hops stay within a row gained 0.82 to 0.93 fF over the earlier sizes, and those that cross the rows 0.43 to 0.55 fF. About 0.24 fF of every node's gain goes to its larger bottom plates, and most of the rest of the larger gain follows the 4 um longer tracks within a row. Both kinds of node now carry 9.07 fF on average, and the eight nodes spread over 0.59 fF.

The wiring stays above the 7 fF once aimed at, but the resized ring meets both band rows with it. Scratch variants of commit 8fc2d3c, with the earlier sizes, extracted by Magic alone with the kit's magicrc and `extract all` because some of them do not pass LVS, show where it stays. Without the banks every node carried 5.5 to 6.4 fF, so each bank added about 2.8 fF, of which about 1.4 fF went to its bottom plates and about 0.8 fF to vss, most likely from the metal4 strap over the switch gaps, since removing the band switches under it saved only 0.04 fF. The share to the bottom plates follows each capacitor's side, and narrowing the strap from 0.4 to 0.34 um took only 0.06 fF off it, so most of it is the capacitors' own edges. That narrowing moved band 15 by less than 0.1%. The channel pitch hardly matters: pitches of 1.2 and 1.6 um and a load 0.6 um further from the channel moved every node by less than 0.1 fF, and a metal4 bridge (tried on commit 981974a) added as much to vss as it took from vbn.

The extracted netlist (`build/extracted/ring_core.spice`) keeps the voff diode as eight fingers of w = 7 um and the resistor as seven segments of l = 25 um. LVS merges both, so the schematic keeps its w = 56 nf = 8 diode and its l = 175 resistor.

#### Ring bench on the resized ring

`signoff sim signoff/ring_core.toml ring --corner C -j 1` was run at tt, ss and ff on commit 98c688a, once on the extracted ring and once more with `--schematic`. Neither deck places anything on the ring nodes beyond the ring's own netlist, so the extracted ring carries exactly the wiring of the table above and the schematic carries no wiring. Every figure is in MHz, at vctrl = VDD/2 or carried from there at 0.22 /V to the window's near end, 0.5 V for band 0 and 1.3 V for band 15.

| Corner | Band 0 at VDD/2, schematic / extracted | Band 0 carried to 0.5 V, schematic / extracted | Band 15 at VDD/2, schematic / extracted | Band 15 carried to 1.3 V, schematic / extracted |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 462.6 / 424.1 | 423.6 / 388.3 | 1422.7 / 1044.6 | 1553.6 / 1140.7 |
| ss, 1.71 V, -40 °C, high R and C | 309.2 / 286.4 | 285.9 / 264.9 | 1169.1 / 838.1 | 1289.4 / 924.3 |
| ff, 1.89 V, -40 °C, low R and C | 663.4 / 600.9 | 601.6 / 544.9 | 1850.5 / 1350.7 | 2000.8 / 1460.4 |

The extracted ring meets both rows of `signoff/ring_core.toml` at every corner. Band 0 reaches 544.9 MHz at ff against at most 600 MHz, and band 15 reaches 924.3 MHz at ss against at least 800 MHz. The drawn wiring slows band 15 to 0.72 to 0.73 of the schematic and band 0 to 0.91 to 0.93. The schematic's band 0 at ff (601.6 MHz) is just over the band0_reach limit, because the band plan is sized for the drawn ring and the schematic has none of its wiring. `doc/failures/ring-recentre.md` gives the steps from the first resized drawing (commit 37d7f74) to this one: capacitors at 1.42 times their first areas, then binary capacitors with switches weighted to match, then vco_ctrl's diode narrowed for the ff hold. The vco bench on this ring is reported in the README.

Every extracted ring bench figure before merge 2ebf092 also carried a 1.41 x 1.41 um MIM capacitor of about 4 fF on every ring node. That was the schematic's wire estimate, which the shared deck builder placed on top of the extracted wiring. This holds for the tables that this page and the README gave for the first, folded and two-row drawings, and for their schematic columns, which carried the estimate as intended. The two-row drawing's figures with and without it are in `doc/failures/ring-bench-wire-estimate.md`.

The ring bench runs above are `signoff sim` runs, not a sign-off. The full `signoff run signoff/ring_core.toml` of commit b6cd5e4 ended SIGNOFF PASS.

## Checks while drawing

The drawn checks take about 7 s and the planted fault about 6 s:

    make deps
    export PYTHONPATH=$PWD/build/pydeps:$PWD PATH=$PWD/build/pydeps/bin:$PATH MPLCONFIGDIR=$PWD/build/mplconfig
    make gds
    signoff run signoff/ring_core.toml --only drawn -j 1
    signoff run signoff/ring_core.toml --only faults -j 1
    signoff extract signoff/ring_core.toml ring_core

The faults check plants the fault in a copy of the project, so it leaves your tree alone. The rule traps met while drawing are in `doc/failures/ring-layout-contact-grid.md`, `ring-layout-tap-columns.md` and `ring-layout-plate-tab.md`, and the wiring load of the ring nodes through every redrawing is in `ring-layout-wiring.md`. The split tails and the padding of the tracks within a row are in `ring-layout-split-tail.md`. The stacked tuned tail, which keeps the column at 17.6 um, is in `ring-layout-wide-tail.md`.
