# Ring core layout

The ring core (`circuits/ring_core.spice`) is drawn by `layout/ring_core.py` with gdstk, from the kit's layers and rules alone. The device primitives (transistor stacks with side gate bars, tap rows and columns, vias, the MIM capacitor and the xhigh_po segment) are in `layout/devices.py`. You build the GDS with `make gds`, which writes `build/gds/ring_core.gds`. It needs `$PDK_ROOT/sky130A` and stops without it.

![Ring core layout](plots/ring_core_layout.png)

The plot is generated from the GDS by `make layout-plot` (`scripts/plot_layout.py`), so renew it after every change to the drawing.

## Floorplan

The block is 65.8 x 37.0 um. From the bottom up it holds:

- the voff resistor, five straight xhigh_po segments of l = 35 um joined in series by metal1 at alternate ends, with the eight-finger voff diode to its left,
- a vss rail with its substrate tap,
- the four stages in a row on a 13.6 um pitch, each with its tail at the bottom and its input pair above it,
- a channel of ten metal3 tracks (vbn, n1, p1, n2, p2, n3, p3, n4, p4, vbp from the bottom),
- the lvt loads in an n-well under the vdd rail,
- the eight capacitor banks, each over its own node, and a second vss rail on top.

The 0.5 pF voff gate capacitor stands left of stage 1, and the four band inverters stand left of the banks, each level with the band line that it drives.

Each stage is mirrored about its column's centre, so that its n and p sides have the same wiring. Every ring node has a metal2 strap from its input-pair drain through its load drain up to its bank, and a metal3 track over the full width of the stages, so every node carries the same length of track. The track order leaves n1 and p4 with a bias line as one neighbour, where the other nodes have two ring nodes.

Every bank is one cell (`ring_bank`), placed at its node's strap with the same orientation on all eight nodes. From its foot it holds bits 3, 2, 1 and 0, each a switch with its capacitor above it. The top plates reach metal4 through via3 and join on one metal4 strap down the bank's centre, which lands on the node strap about 2 um below the lowest capacitor. Each switch drain reaches its bottom plate through a via1 and via2 stack on a metal3 tab below the capm, since via2 may not sit under it. The band lines run on metal2 under the banks, and a vss tap column on each bank's right side carries the switch sources.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Place |
|---|---|---|
| vss | metal1 | lower vss rail (the upper rail joins it on metal2 at the right edge) |
| vdd | metal1 | vdd rail over the loads |
| vbn, vbp | metal3 | channel tracks 0 and 9 |
| n1 to p4 | metal3 | channel tracks 1 to 8 |
| band0 to band3 | metal1 | between the gate bars of each band inverter |

## Results

These figures come from `signoff run signoff/ring_core.toml` on the present drawing.

| Check | Result |
|---|---|
| Magic DRC, full rules | 0 errors |
| KLayout, kit deck (sky130A_mr.drc, FEOL, BEOL, off-grid) | 0 errors |
| LVS, Magic and netgen | 103 devices and 16 ports match |
| Area (ring_core.area_um2) | 2436.9 um2 |
| Wiring capacitance (ring_core.wiring_fF) | 278.1 fF |
| Planted fault (ring_switch_open) | caught by lvs |

Summed over its extracted capacitors, each ring node carries 20.7 to 21.2 fF of wiring, the most on p4 and n4. The extracted netlist (`signoff extract signoff/ring_core.toml ring_core`, written to `build/extracted/ring_core.spice`) keeps the voff diode as eight fingers of w = 7 um and the resistor as five segments of l = 35 um. LVS merges both, so the schematic keeps its w = 56 nf = 8 diode and its l = 175 resistor unchanged.

The configuration has no `[[spec]]` row yet, so its spec check stands open in `signoff/pending`.

## Checks while drawing

A run of the drawn checks takes about 10 s:

    make deps
    export PYTHONPATH=$PWD/build/pydeps:$PWD PATH=$PWD/build/pydeps/bin:$PATH MPLCONFIGDIR=$PWD/build/mplconfig
    make gds
    signoff run signoff/ring_core.toml --only drc,lvs,pex,faults -j 1
    signoff extract signoff/ring_core.toml ring_core

The rule traps met while drawing are in `doc/failures/ring-layout-contact-grid.md`, `ring-layout-tap-columns.md` and `ring-layout-plate-tab.md`.
