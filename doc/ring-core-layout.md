# Ring core layout

The ring core (`circuits/ring_core.spice`) is drawn by `layout/ring_core.py` with gdstk, from the kit's layers and rules alone. The device primitives (transistor stacks with side gate bars, tap rows and columns, vias, the MIM capacitor and the xhigh_po segment) are in `layout/devices.py`. A sheet there can draw mirrored about a horizontal line, which is how the lower row is drawn by the same code as the upper one. You build the GDS with `make gds`, which writes `build/gds/ring_core.gds`. It needs `$PDK_ROOT/sky130A` and stops without it.

![Ring core layout](plots/ring_core_layout.png)

The plot is generated from the GDS by `make layout-plot` (`scripts/plot_layout.py`), so renew it after every change to the drawing.

## Floorplan

The block is 41.4 x 65.5 um. The four stages stand in two rows of two columns on a 13.6 um pitch, stages 1 and 2 in the upper row and stages 4 and 3 in the lower row. The lower row is the upper row mirrored about the shared vss rail, so the tails of the two rows face each other across that rail. From the shared rail upward, each row holds:

- the shared vss rail with its substrate tap, and the vbn line on metal3 over it, drawn once for both rows,
- the tails and, above them, the input pairs,
- a channel of three metal3 ring tracks at a 1.6 um pitch,
- the lvt loads in an n-well under the row's own vdd rail, and the vbp line on metal3 over that rail,
- the row's four capacitor banks, each over its own node, and the row's outer vss rail.

The 0.5 pF voff gate capacitor stands left of stage 1, and the eight-finger voff diode left of stage 4. The voff resistor lies under the lower row as seven straight xhigh_po segments of l = 25 um, joined in series by metal1 at alternate ends. The four band inverters stand left of the upper banks, each level with its band line. Every band line runs on metal2 under the banks of both rows, and a metal3 riser left of the block joins the upper and the lower line of each bit. The two vbp lines are joined on metal3 left of the stages. The vdd rails are joined on metal2 at the right edge together with the resistor's vdd end, and the three vss rails on a second metal2 line beside it.

Stages 2 and 4 are drawn mirrored, with their p node on the left, so every hop within a row and every hop between the rows keeps its side. The ring inverts between stage 4 and stage 1, so the two hops of stage 4 change sides. Each stage is otherwise symmetric about its column's centre.

Every ring node has a metal2 strap from its input-pair drain to its load drain, where its bank's metal4 strap comes down to meet it through a via2 and via3 stack. The hops take one of two routes:

- The hops 1 to 2 and 3 to 4 stay in their row on one metal3 track each, n on the lowest track and p on the top track. Every such track is 16.5 um long, the longer hop (16.1 um) plus the via enclosure, and the shorter hop (11.1 um) has its track centred on the hop.
- The hops 2 to 3 and 4 to 1 cross to the other row. Each runs on the middle track from its strap to the gap between the input pairs (2.9 um), drops on metal2 and crosses one tail on a metal3 bridge 1.5 um from the shared rail to the next stage's gate drop. The two bridges of stage 2 lie over stage 2's own tail. Stage 4's hops change sides, so one bridges over stage 4's tail and the other over stage 1's tail, which keeps them from crossing on one layer.

The bridges keep the hops between the rows off the shared rail. Along the rail on metal2 (commit 65684b2) they put 2.5 to 3.0 fF on vss, against 1.9 to 2.3 fF with the bridges (commit 8fc2d3c). vbn stops at the second column's tail so that it does not run beside that column's bridges.

Every bank is one cell (`ring_bank`), placed at its node's strap with the same orientation on every node of a row and mirrored in the lower row. From its foot it holds bits 3, 2, 1 and 0, each a switch with its capacitor above it. The top plates reach metal4 through one via3 column and join on a 0.34 um metal4 strap down the bank's centre, which continues over the vdd rail to the load drain. Each switch drain reaches its bottom plate through a via1 and via2 stack on a metal3 tab below the capm, since via2 may not sit under it. A vss tap column on each bank's right side carries the switch sources.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Place |
|---|---|---|
| vss | metal1 | shared vss rail between the rows (the outer rails join it on metal2 at the right edge) |
| vdd | metal1 | upper vdd rail (the lower one joins it on metal2 at the right edge) |
| vbn | metal3 | line over the shared vss rail |
| vbp | metal3 | line over the upper vdd rail |
| n1 to p4 | metal3 | left end of the node's own track |
| band0 to band3 | metal1 | between the gate bars of each band inverter |

## Results

These figures come from `signoff run signoff/ring_core.toml --only drc,lvs,pex,faults -j 1` and `signoff extract signoff/ring_core.toml ring_core` on the drawing of commit be61b2d. They are extracted-layout figures.

| Check | Result |
|---|---|
| Magic DRC, full rules | 0 errors |
| KLayout, kit deck (sky130A_mr.drc, FEOL, BEOL, off-grid) | 0 errors |
| LVS, Magic and netgen | circuits match uniquely, 119 devices and 16 ports on each side |
| Area (ring_core.area_um2) | 2709.0 um2 |
| Wiring capacitance (sum of extracted capacitors) | 246.3 fF |
| Planted fault (ring_switch_open) | caught by lvs |

The wiring on each ring node, summed over every extracted capacitor on it, is given below with the figures of the one-row drawing (stages in the order 1, 2, 4, 3 and 30.1 um tracks, commit c31c3af) for comparison.

| Node | Hop | One-row drawing (fF) | This drawing (fF) | To other ring nodes (fF) | To its complement (fF) |
|---|---|---|---|---|---|
| n1 | within the row | 10.82 | 7.97 | 1.47 | 0.72 |
| p1 | within the row | 11.52 | 8.39 | 1.90 | 0.72 |
| n2 | to the other row | 11.32 | 8.34 | 1.39 | 0.72 |
| p2 | to the other row | 11.82 | 8.35 | 1.83 | 0.72 |
| n3 | within the row | 11.01 | 8.25 | 2.22 | 0.84 |
| p3 | within the row | 12.04 | 8.24 | 1.31 | 0.84 |
| n4 | to the other row | 11.63 | 8.83 | 2.02 | 0.79 |
| p4 | to the other row | 11.34 | 8.75 | 1.62 | 0.79 |

The rest of each node's wiring goes to vss (1.7 to 2.4 fF), to vdd (1.45 to 1.9 fF), to the bank's own bottom plates (1.39 fF), to the tail node of its own stage (0.5 to 0.8 fF) and to vbp and vbn (0.3 to 0.9 fF together). The nodes that hop between the rows carry 0.36 fF more on average than those within a row, mostly to vbn and the tail node under the bridges, so the nodes spread over 0.86 fF against 1.22 fF in the one-row drawing.

The wiring is still above the 7 fF aimed at. Scratch variants of commit 8fc2d3c, extracted by Magic alone with the kit's magicrc and `extract all` because some of them do not pass LVS, show where it stays. Without the banks every node carried 5.5 to 6.4 fF, so each bank adds about 2.8 fF, of which about 1.4 fF goes to its bottom plates and about 0.8 fF to vss, most likely from the metal4 strap over the switch gaps, since removing the band switches under it saved only 0.04 fF. The share to the bottom plates follows each capacitor's side (0.57, 0.39, 0.27 and 0.15 fF on n1), and narrowing the strap from 0.4 to 0.34 um took only 0.06 fF off it, so most of it is the capacitors' own edges. That narrowing moved band 15 by less than 0.1%. The channel pitch hardly matters: pitches of 1.2 and 1.6 um and a load 0.6 um further from the channel moved every node by less than 0.1 fF, and a metal4 bridge (tried on commit 981974a) added as much to vss as it took from vbn.

The extracted netlist (`build/extracted/ring_core.spice`) keeps the voff diode as eight fingers of w = 7 um and the resistor as seven segments of l = 25 um. LVS merges both, so the schematic keeps its w = 56 nf = 8 diode and its l = 175 resistor unchanged.

### Ring bench on the extracted ring

`signoff sim signoff/ring_core.toml ring --corner CORNER -j 1` was run at tt, ss and ff in turn on the netlist of commit be61b2d. Every figure is in MHz at mid-rail, except the window ends, which the bench carries to 0.5 V (band 0) and 1.3 V (band 15).

| Corner | Band 0, schematic | Band 0, one row | Band 0, two rows | Band 15, schematic | Band 15, one row | Band 15, two rows | Band 0 window end | Band 15 window end |
|---|---|---|---|---|---|---|---|---|
| tt | 455.2 | 400.9 | 412.5 | 1006.9 | 741.4 | 778.4 | 377.8 | 850.1 |
| ss | 299.8 | 267.7 | 274.7 | 767.1 | 558.5 | 587.5 | 254.0 | 647.9 |
| ff | 652.9 | 564.6 | 583.4 | 1340.2 | 973.8 | 1025.3 | 529.0 | 1108.6 |

Band 15 now runs at 0.76 to 0.77 of the schematic's frequency, against 0.73 to 0.74 in one row. The band15_reach row (at least 800 MHz at the window's top) is met at tt and ff and missed at ss by 152 MHz, and band0_reach is met at every corner.

These runs are not a sign-off. The full `signoff run signoff/ring_core.toml` was not repeated on this drawing, and the ss miss stays open in `signoff/pending`. Each run also placed the bench's former wire estimate, a 1.41 x 1.41 um MIM capacitor of about 4 fF, on every ring node beside the extracted wiring. The bench no longer places it, so a new run reads faster.

## Checks while drawing

A run of the drawn checks takes about 10 s:

    make deps
    export PYTHONPATH=$PWD/build/pydeps:$PWD PATH=$PWD/build/pydeps/bin:$PATH MPLCONFIGDIR=$PWD/build/mplconfig
    make gds
    signoff run signoff/ring_core.toml --only drc,lvs,pex,faults -j 1
    signoff extract signoff/ring_core.toml ring_core

The rule traps met while drawing are in `doc/failures/ring-layout-contact-grid.md`, `ring-layout-tap-columns.md` and `ring-layout-plate-tab.md`, and the wiring load of the ring nodes through both redrawings is in `ring-layout-wiring.md`.
