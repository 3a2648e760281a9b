# Bottom plate tab and implant gaps in the ring layout

## Seen

The first GDS of the ring core failed met3.1 (width under 0.3 um) at every smallest band capacitor, and nsdm.1 (spacing under 0.38 um) between each tail and its input pair.

## Cause

A switch drain reaches its capacitor's bottom plate through a via2 on a metal3 tab, because via2 may not sit under the capm. With the switches' right edge 1.2 um from the node strap, the tab stood 0.43 um outside the 1.14 um capacitor's plate and left a 0.2 um step where it met the plate. The tail and the input pair had their own nsdm, 0.25 um apart.

## Fix

Every switch now ends 0.77 um right of the node strap, flush with the smallest plate, so the tab lies inside every plate's width. One nsdm shape covers the tail and the pair of each stage.
