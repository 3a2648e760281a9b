# Wire estimate counted twice on the extracted ring

## Seen

The oscillator deck of the ring bench on the extracted ring held eight MIM capacitors of 1.41 x 1.41 um (`xwire_p1` to `xwire_n4`), one from every ring node to vss, beside the wiring that Magic had already extracted. Every extracted ring bench figure before merge 2ebf092 carried them. That covers the first, folded and two-row drawings in the README, in `doc/ring-core-layout.md` and in `ring-layout-wiring.md`, the extracted runs that `ring-recentre.md` fitted its stand-in to, and the runs that the commit message of 37d7f74 quotes.

The two-row drawing with the earlier sizes (commit be61b2d) was run with `signoff sim signoff/ring_core.toml ring --corner C -j 1` at tt, ss and ff on its extracted layout, first with the estimate and then again on the same drawing and ring netlist with the estimate removed. Every figure is in MHz.

| Corner | Band 0 at VDD/2, with / without | Band 0 carried to 0.5 V, with / without | Band 15 at VDD/2, with / without | Band 15 carried to 1.3 V, with / without |
|---|---|---|---|---|
| tt | 412.5 / 439.9 | 377.8 / 402.8 | 778.4 / 873.7 | 850.1 / 954.1 |
| ss | 274.7 / 295.9 | 254.0 / 273.7 | 587.5 / 683.9 | 647.9 / 754.2 |
| ff | 583.4 / 617.4 | 529.0 / 559.8 | 1025.3 / 1126.6 | 1108.6 / 1218.1 |

Without the estimate band 15 ran 10 to 16% faster and band 0 6 to 8% faster. The drawing still missed band15_reach at ss.

## Cause

`sukvane/vco_curve.py` builds the oscillator deck for the vco bench of `signoff/sukvane.toml` and, through `sukvane/benches/ring_core.py`, for the ring bench of `signoff/ring_core.toml`. It added the 4 fF estimate to every ring node, as `circuits/pll_core.spice` and `benches/phases.sp` did, because the schematic ring has no wiring of its own. The ring bench reads the ring's netlist from signoff, which is the extracted one unless `--schematic` is given, and builds the same deck around either. When the drawn ring came in, the estimate stayed, and on the extracted ring it came on top of the extracted wiring (8 to 21 fF a node over the drawings).

## Fix

Commit c0181d4 removed the estimate from `sukvane/vco_curve.py`, `circuits/pll_core.spice` and `benches/phases.sp`, and commit 6d86432 gave ring_core its layout in `signoff/sukvane.toml`, so every bench of the main configuration simulates the extracted ring. Both came in with merge 2ebf092. `tests/test_vco_curve.py` (commit c6bade6) checks that no ring node gets a kit capacitor of its own in the oscillator deck, in `circuits/pll_core.spice` or in `benches/phases.sp` (`test_ring_nodes_carry_no_wire_estimate`).

A ring bench run with `--schematic` now carries no wiring at all, so it reads faster than any drawing. Its figures show the wiring's share, and only the extracted figures are held to the rows. The figures without the estimate on the present ring are in `doc/ring-core-layout.md`.
