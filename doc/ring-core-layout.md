# Ring core layout

The ring core (`circuits/ring_core.spice`) is drawn by `layout/ring_core.py` with gdstk, from the kit's layers and rules alone. The device primitives (transistor stacks with side gate bars, tap rows and columns, vias, the MIM capacitor and the xhigh_po segment) are in `layout/devices.py`. You build the GDS with `make gds`, which writes `build/gds/ring_core.gds`. It needs `$PDK_ROOT/sky130A` and stops without it.

![Ring core layout](plots/ring_core_layout.png)

The plot is generated from the GDS by `make layout-plot` (`scripts/plot_layout.py`), so renew it after every change to the drawing.

## Floorplan

The block is 65.8 x 41.0 um. From the bottom up it holds:

- the voff resistor, five straight xhigh_po segments of l = 35 um joined in series by metal1 at alternate ends, with the eight-finger voff diode to its left,
- a vss rail with its substrate tap, and the vbn line on metal3 over it,
- the four stages in a row on a 13.6 um pitch, each with its tail at the bottom and its input pair above it,
- a channel of eight metal3 ring tracks at a 1.2 um pitch,
- the lvt loads in an n-well under the vdd rail, and the vbp line on metal3 over the rail,
- the eight capacitor banks, each over its own node, and a second vss rail on top.

The 0.5 pF voff gate capacitor stands left of stage 1, and the four band inverters stand left of the banks, each level with the band line that it drives.

The columns hold stages 1, 2, 4 and 3 from the left, so the ring folds back on itself and no hop spans more than two columns. Stage 3 is drawn mirrored, with its p node on the left, which keeps the longest hop at 29.7 um. Each stage is otherwise symmetric about its column's centre, so its n and p sides have the same devices and straps.

Every ring node has a metal2 strap from its input-pair drain through its load drain up to its bank, and one metal3 track from its strap to the next stage's gate drop. Every track is 30.1 um long, the longest hop plus the via enclosure. A shorter hop has its track centred on the hop and held inside the stage row, so every node carries the same track length and the tracks of one stage do not all pile up over the same columns. The tracks are stacked in phase order (n1, n2, n3, n4, p1, p2, p3, p4 from the bottom), so that each neighbour is one stage, or 45 degrees, away. Complementary nodes are four rows apart. n1 and p4 have one ring neighbour, and the others two. The neighbours' overlap depends on the hops and ranges from about 5 to 28 um, which leaves the per-node wiring within 1.2 fF of each other.

Every bank is one cell (`ring_bank`), placed at its node's strap with the same orientation on all eight nodes. From its foot it holds bits 3, 2, 1 and 0, each a switch with its capacitor above it. The top plates reach metal4 through one via3 column and join on a 0.4 um metal4 strap down the bank's centre, which lands on the node strap about 2 um below the lowest capacitor. Each switch drain reaches its bottom plate through a via1 and via2 stack on a metal3 tab below the capm, since via2 may not sit under it. The band lines run on metal2 under the banks, and a vss tap column on each bank's right side carries the switch sources.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Place |
|---|---|---|
| vss | metal1 | lower vss rail (the upper rail joins it on metal2 at the right edge) |
| vdd | metal1 | vdd rail over the loads |
| vbn | metal3 | line over the lower vss rail |
| vbp | metal3 | line over the vdd rail |
| n1 to p4 | metal3 | left end of the node's own track |
| band0 to band3 | metal1 | between the gate bars of each band inverter |

## Results

These figures come from `signoff run signoff/ring_core.toml --only drc,lvs,pex,faults -j 1` and `signoff extract signoff/ring_core.toml ring_core` on the drawing of commit d062d00.

| Check | Result |
|---|---|
| Magic DRC, full rules | 0 errors |
| KLayout, kit deck (sky130A_mr.drc, FEOL, BEOL, off-grid) | 0 errors |
| LVS, Magic and netgen | 103 devices and 16 ports match |
| Area (ring_core.area_um2) | 2694.8 um2 |
| Wiring capacitance (sum of extracted capacitors) | 241.7 fF |
| Planted fault (ring_switch_open) | caught by lvs |

The wiring on each ring node, summed over every extracted capacitor on it, is given below with the figures of the earlier drawing (ten full-width tracks at a 0.64 um pitch, commit 6fb1c4b) for comparison.

| Node | Earlier drawing (fF) | This drawing (fF) | To other ring nodes (fF) | To its complement (fF) |
|---|---|---|---|---|
| n1 | 20.76 | 10.82 | 2.79 | 0.72 |
| p1 | 20.71 | 11.52 | 4.51 | 0.72 |
| n2 | 20.73 | 11.32 | 4.38 | 0.52 |
| p2 | 20.77 | 11.82 | 4.59 | 0.52 |
| n3 | 20.89 | 11.01 | 3.60 | 0.67 |
| p3 | 20.88 | 12.04 | 4.88 | 0.67 |
| n4 | 21.00 | 11.63 | 4.80 | 0.59 |
| p4 | 21.15 | 11.34 | 3.48 | 0.59 |

In the earlier drawing each complementary pair coupled 6.4 fF. The remaining wiring is mostly to vss (2.5 to 3.1 fF, the substrate under the track and strap and the switch sources under the bank), to vdd (1.6 to 1.9 fF, the strap across the load and the rail) and to the bank's own bottom plates (1.5 fF). It is still well above the 8 fF aimed at and the 4 fF that the schematic assumes. A wider track pitch does not help, because the substrate takes what the neighbours give up: at 1.6 um the nodes carried 11.3 to 12.4 fF in a block 2.8 um taller. Ring tracks on metal4 saved only 0.3 fF.

The extracted netlist (`build/extracted/ring_core.spice`) keeps the voff diode as eight fingers of w = 7 um and the resistor as five segments of l = 35 um. LVS merges both, so the schematic keeps its w = 56 nf = 8 diode and its l = 175 resistor unchanged.

### Ring bench on the extracted ring

`signoff sim signoff/ring_core.toml ring --corner CORNER -j 1` was run at tt, ss and ff in turn on the netlist of commit d062d00. Every figure is in MHz at mid-rail, except the window ends, which the bench carries to 0.5 V (band 0) and 1.3 V (band 15).

| Corner | Band 0, schematic | Band 0, earlier layout | Band 0, this layout | Band 15, schematic | Band 15, earlier layout | Band 15, this layout | Band 0 window end | Band 15 window end |
|---|---|---|---|---|---|---|---|---|
| tt | 455.2 | 327.3 | 400.9 | 1006.9 | 532.4 | 741.4 | 367.1 | 809.6 |
| ss | 299.8 | 221.3 | 267.7 | 767.1 | 393.6 | 558.5 | 247.6 | 616.0 |
| ff | 652.9 | 451.4 | 564.6 | 1340.2 | 690.5 | 973.8 | 511.9 | 1052.9 |

Band 15 now runs at 0.73 to 0.74 of the schematic's frequency, against 0.51 to 0.53 before. The band15_reach row (at least 800 MHz at the window's top) is met at tt and ff and missed at ss by 184 MHz, and band0_reach is met at every corner.

These runs are not a sign-off. The full `signoff run signoff/ring_core.toml` was not repeated on this drawing, and the ss miss stays open in `signoff/pending`.

## Checks while drawing

A run of the drawn checks takes about 10 s:

    make deps
    export PYTHONPATH=$PWD/build/pydeps:$PWD PATH=$PWD/build/pydeps/bin:$PATH MPLCONFIGDIR=$PWD/build/mplconfig
    make gds
    signoff run signoff/ring_core.toml --only drc,lvs,pex,faults -j 1
    signoff extract signoff/ring_core.toml ring_core

The rule traps met while drawing are in `doc/failures/ring-layout-contact-grid.md`, `ring-layout-tap-columns.md` and `ring-layout-plate-tab.md`, and the wiring load of the first channel is in `ring-layout-wiring.md`.
