# Recentring the band plan on the drawn ring

## Seen

The folded ring drawing (`ring-layout-wiring.md`) carries about 11.5 fF of wiring on every ring node. The ring bench of that time also placed one 1.41 x 1.41 um MIM capacitor of about 4 fF on every ring node as a wire estimate, on the schematic as intended and on the extracted ring as well (`ring-bench-wire-estimate.md`). With both, the extracted ring failed the band plan at ss. Band 15 ran at 558.5 MHz at mid-rail against 767.1 MHz on the schematic, and carried to 1.3 V it reached 616.0 MHz against the 800 MHz row. Band 0 kept its row with room (511.9 MHz at 0.5 V at ff, extracted).

## Cause

In band 15 every band capacitor is off, so the node sees only its fixed capacitance: the pair and load drains, the diode load's gate, the next pair's gate, three converter inputs, the wiring and every off switch's drain seen through its MIM capacitor. The drawn wiring raises that sum by about 40%, and band 15 at ss runs 27% slower. Band 0 moves less, because its band capacitors dominate.

## Stand-in for the drawn wiring

The runs below use the schematic with one more `sky130_fd_pr__cap_mim_m3_1` from each ring node to vss, placed beside the bench's wire MIM in a scratch copy of `sukvane/vco_curve.py` that is not committed. A side of 1.66 um adds 6.6 fF at tt (2 fF/um2 plus 0.19 fF/um of perimeter), which was meant to bring the bench's 4.9 fF to the drawn 11.5 fF. That stand-in reads 616.6 MHz for band 15 at ss, 10% faster than the extracted ring. This was first read as fixed load of the drawn ring beyond its wiring. In fact the extracted run carried the bench's 4.9 fF on top of its 11.5 fF, so the 1.66 um stand-in left out 4.9 fF of the load that the extracted run had. A side of 2.08 um (10.0 fF at tt, 12.1 fF at ss) reads 561.1 MHz, within 0.5% of the extracted 558.5 MHz, and is used for every candidate. It stands for the folded drawing's wiring, a little less than the 11.5 fF because part of that couples ring nodes to each other. At ff its band 0 reads 577.2 MHz at mid-rail against the extracted 564.6 MHz, so for band 0 the stand-in errs towards failing as well.

Every run in this table, and every candidate below, carried the bench's wire estimate besides the stand-in or the extracted wiring.

| Ring, schematic with stand-in | tt band 15 / band 0 (MHz) | ss band 15 / band 0 (MHz) | ff band 15 / band 0 (MHz) |
|---|---|---|---|
| 1.66 um stand-in, earlier sizes | 846.9 / 416.6 | 616.6 / 271.6 | 1156.7 / 602.0 |
| 2.08 um stand-in, earlier sizes | 781.2 / 399.1 | 561.1 / 259.9 | 1073.9 / 577.2 |
| extracted folded drawing, earlier sizes (`ring-layout-wiring.md`) | 741.4 / 400.9 | 558.5 / 267.7 | 973.8 / 564.6 |

## Candidates

Every figure in this section is a schematic figure with the 2.08 um stand-in and the wire estimate, from `signoff sim signoff/ring_core.toml ring --corner C --schematic -j 1`. The bench runs both bands at mid-rail and carries band 15 to 1.3 V and band 0 to 0.5 V at 0.22 /V. The rows need band 15 at 800 MHz or more and band 0 at 600 MHz or less at the window's ends. A few percent of margin means about 825 MHz and 582 MHz.

Single levers, band 15 at ss (earlier sizes: 561.1 MHz at mid-rail, 618.8 MHz at 1.3 V):

| Change | Band 15 at mid-rail (MHz) | At 1.3 V (MHz) |
|---|---|---|
| band switches a quarter as wide (w 0.42, 0.42, 0.5 and 1) | 615.2 | 678.4 |
| input pairs at L 0.15 instead of 0.3 | 642.7 | 708.8 |
| vco_ctrl diode at w 2, so the tails carry 1.5 times the current | 713.8 | 787.2 |
| the same with loads of w 4.5 | 731.8 | 807.1 |
| loads of w 2 | 537.1 | 592.3 |
| quarter switches and tails of w 18 (replica tail w 4.5) | 829.4 | 914.7 |
| quarter switches, tails of w 18 and loads of w 4 | 844.4 | 931.2 |
| quarter switches and loads of w 4 | 618.8 | 682.5 |
| quarter switches, tails of w 15 and loads of w 4 | 737.0 | 812.8 |

The band switches are the cheapest lever. They cost no current and no matching, and they take about 3 fF off each node in band 15. Wider tails beat a narrower vco_ctrl diode for the same current, because the diode's higher gate voltage leaves the tails less headroom at ss and -40 °C. The input pairs at L 0.15 would halve their area, so they were not used.

Full candidates, each with quarter switches, the off-level diode shrunk with them (w 14 instead of 56) and the replica a quarter of a stage. The figures are band 15 at 1.3 V and band 0 at 0.5 V.

| Candidate | Tails, loads, capacitor scale | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|---|
| C1 | 16, 3, 1.4 | 1106.6 / 377.3 | 838.6 / 252.6 | 1501.8 / 539.2 |
| C2 | 16, 3, 1.25 | 1106.7 / 401.8 | 838.6 / 270.0 | 1502.0 / 574.3 |
| C3 | 16, 4, 1.32 | 1144.2 / 416.4 | 853.4 / 273.4 | 1547.9 / 592.0 |
| C4 | 16, 4, 1.4 | 1144.1 / 403.4 | 853.4 / 264.3 | 1547.8 / 573.5 |
| C5 | 16, 3.5, 1.32 | 1130.6 / 405.2 | 848.3 / 268.3 | 1532.5 / 577.6 |

The capacitor scale multiplies every band capacitor's area (2.6, 5.2, 10.8 and 22.4 fF at 1). C2, C4 and C5 then ran `signoff sim signoff/sukvane.toml vco --corner tt -j 1` with the same stand-in and estimate. The figures of the earlier sizes come from the clean-clone CI run of the README, a schematic run with the estimate and without a stand-in.

| vco bench at tt | Earlier sizes | C2 | C4 | C5 |
|---|---|---|---|---|
| Least search margin (%) | 7.40 | 6.72 | 9.11 | 8.14 |
| Kvco/f over VDD/3 to 2VDD/3, every band (1/V) | 0.232 to 0.263 (worst band) | 0.245 to 0.424 | 0.261 to 0.448 | 0.256 to 0.437 |
| Least Kvco/f over the window (1/V) | 0.242 | 0.217 | 0.246 | 0.234 |
| Hold margin (mV) | 276 | 184 | 254 | 234 |
| Largest step, band 14 to 15 (%) | | 8.4 | 8.9 | 8.7 |
| Least range of a band between VDD/3 and 2VDD/3 (%) | | 19.8 | 21.3 | 20.7 |

With the loads at w 3, the tails' larger current widens the swing, and the top step of band 15 falls to 0.217 /V, under the 0.22 /V of the gain code. Loads of w 4 restore the swing but lift bands 1 to 3 to 0.440 to 0.448 /V between 0.6 and 0.7 V, over the code's 0.44 /V. Loads of w 3.5 keep every band's steps between VDD/3 and 2VDD/3 inside 0.22 to 0.44 /V at tt, with the least step over the window at 0.234 /V. With C5 every step between adjacent bands stays at least 12.0% under the ranges of both its bands at tt (11.4% with C2 and 12.4% with C4).

With the stand-in, C5 reaches 848.3 MHz at 1.3 V at ss (6.0% over 800 MHz) and 577.6 MHz at 0.5 V at ff (3.7% under 600 MHz).

## Drawn ring

C5 was drawn in commit 37d7f74 with its capacitors at 1.32 times their first areas. Commit 8f1614c then scaled them to 1.42 times, and merge 2ebf092 brought in the benches without the wire estimate. The sizes of commit 8f1614c were:

| Device | Before | C5 | Drawn (commit 8f1614c) | Reason |
|---|---|---|---|---|
| ring tails | 12/0.5 | 16/0.5 | 16/0.5 | current for band 15 at ss |
| ring loads, diode and bias | 3/0.35 | 3.5/0.35 | 3.5/0.35 | swing and Kvco/f at both window ends |
| input pairs | 4/0.3 | 4/0.3 | 4/0.3 | unchanged, sized for matching |
| band switches | 0.5, 1, 2 and 4 /0.15 | 0.42, 0.42, 0.5 and 1 /0.15 | 0.42, 0.42, 0.5 and 1 /0.15 | less off-drain load in band 15 |
| band capacitors, side (um) | 1.14, 1.61, 2.32 and 3.35 | 1.31, 1.85, 2.66 and 3.85 | 1.36, 1.92, 2.76 and 3.99 | 600 MHz inside band 0's search range at ff |
| off-level diode | 56/0.15, 8 fingers | 14/0.15, 2 fingers | 14/0.15, 2 fingers | 14 times the widest switch, as before |
| vco_ctrl replica tail | 3/0.5 | 4/0.5 | 4/0.5 | a quarter of the ring tail |
| vco_ctrl replica loads | 0.75/0.35 | 0.875/0.35 | 0.875/0.35 | a quarter of the ring loads |

The vco bench of `signoff/sukvane.toml` ran on the extracted ring of commit 37d7f74 in a scratch tree without the wire estimate, with `signoff sim signoff/sukvane.toml vco --corner C -j 1` at each corner and ring_core given its layout. These are extracted-ring figures with the 1.32 capacitors.

| vco bench, C5 drawn | tt | ss | ff |
|---|---|---|---|
| Search margin (%) | 8.84 to 10.18 | 4.48 to 8.36 | 1.46 (band 0, 600 MHz) |
| Hold margin (mV) | 187 | 187 | 42 |
| Least Kvco/f over the window (1/V) | 0.224 | 0.184 | |

At ff (1.89 V, -40 °C) the search took band 0 for 600 MHz, and 600 MHz lay only 1.46% inside band 0's range between VDD/3 and 2VDD/3, under the 2% of the search_margin row. The candidates had run the vco bench at tt alone, with a stand-in that carried the estimate and was fitted to the folded drawing, whose wiring is heavier than the two-row drawing's. They therefore read band 0 slower than the drawn ring. Capacitors of 1.42 times their first areas move band 0 down, and the same bench at ff with the capacitors of commit 8f1614c put 600 MHz 5.76% inside band 0's range. The figures of the vco bench on the drawn ring at every corner are in the README. The least Kvco/f of 0.184 /V at ss with the 1.32 capacitors is under the 0.22 /V row, which was already open at ss on the schematic.

The ring bench (`signoff sim signoff/ring_core.toml ring --corner C -j 1`) on commit 04aea52, whose ring is that of commit 8f1614c, gave these extracted figures in MHz. `doc/ring-core-layout.md` gives them beside the schematic.

| Corner | Band 0 at VDD/2 | Band 0 carried to 0.5 V | Band 15 at VDD/2 | Band 15 carried to 1.3 V |
|---|---|---|---|---|
| tt | 459.2 | 420.5 | 1132.1 | 1236.3 |
| ss | 308.6 | 285.4 | 919.2 | 1013.7 |
| ff | 642.9 | 582.9 | 1449.9 | 1567.6 |

Both rows of `signoff/ring_core.toml` are met at every corner, band 15 with 26.7% over 800 MHz at ss and band 0 with 2.9% under 600 MHz at ff. Band 15 is far faster than the candidates predicted (848.3 MHz at ss for C5), because the candidates carried the estimate and the folded drawing's heavier wiring. Even with the larger capacitors, band 0 at ff reads faster (582.9 MHz at 0.5 V) than C5 did with its stand-in (577.6 MHz). The ring bench on commit 37d7f74 itself, whose deck still carried the estimate, gave 876.3 MHz for band 15 at ss and 579.6 MHz for band 0 at ff at the window's ends, as its commit message records.

The tails gain a third of their area, so their threshold mismatch falls to about 0.87 of before, and the loads gain a sixth. The pairs keep their area. The bank's MIM area grows from 20.5 um2 a node to 29.1 um2 (27.0 um2 with C5), about 69 um2 over the eight nodes. The larger tails and the replica add about 30% to the gate area on vbn (35.5 against 27 um2).

The supply currents were read with a scratch copy of the ring bench's band 15 deck for C5 at tt and mid-rail, with the ring and vco_ctrl on supplies of their own, averaged from 10 to 20 ns. The ring draws 932.2 uA against 703.4 uA, and vco_ctrl 167.3 uA against 154.4 uA. That adds about 0.44 mW at tt, which takes the 8.78 mW of the power row to about 9.2 mW against 12 mW. The converters' current in that deck follows band 15's own frequency, so it is not compared. The drawn ring's larger capacitors are all off in band 15, so these currents hold for it too.

## Binary band switches

### Seen

The vco bench on the drawn ring of commit 8f1614c (`signoff sim signoff/sukvane.toml vco --corner ss -j 1`, extracted ring) read steps between adjacent bands at mid-rail that jumped about, 9.7% from band 10 to 11 and 2.0% from band 11 to 12 at ss:

| Bands | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 | 7-8 | 8-9 | 9-10 | 10-11 | 11-12 | 12-13 | 13-14 | 14-15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Step at ss, commit 8f1614c (%) | 5.4 | 4.7 | 6.1 | 3.4 | 6.4 | 5.8 | 7.6 | 6.0 | 8.5 | 6.9 | 9.7 | 2.0 | 9.7 | 6.8 | 10.3 |
| Step at ss, commit 0e6a715 with the vco_ctrl diode of commit 98c688a (%) | 4.5 | 4.8 | 5.0 | 5.0 | 5.4 | 5.8 | 6.1 | 6.0 | 6.7 | 7.2 | 7.6 | 8.7 | 8.5 | 9.7 | 9.6 |

The hold margin at ss fell to 2 mV. At 1.71 V and -40 °C a one-count search error takes band 11 for 600 MHz, and at 125 °C band 11 needs 0.502 V for it. A 9.7% step leaves the neighbour's lock point half a step from mid-rail, and the ring runs about 6% faster at 125 °C than at -40 °C at ss and 1.71 V, so the two together took the lock point to the window's edge.

### Cause

The quarter-width switches of C5 (0.42, 0.42, 0.5 and 1 um) put a larger on-resistance behind the larger capacitors. Bit 2's 15.2 fF sat behind a switch 1.2 times as wide as bit 0's, which carries 3.7 fF, so its RC was about 3.4 times bit 0's, and bit 3's about 3.6 times. The stage's edge then charged less of bits 2 and 3 than of bits 0 and 1. The MIM perimeter also makes the small capacitors relatively larger (4.7 fF for bit 0 with its 0.19 fF/um edge), so the weights ran at about 1 : 1.87 : 3.66 : 7.37 even before the switches.

### Fix

Commit 0e6a715 makes the capacitors binary with their perimeter (sides 1.36, 1.99, 2.89 and 4.16 um for 4.7, 9.5, 18.9 and 37.8 fF) and each switch as wide as its capacitor is large (0.42, 0.84, 1.68 and 3.36 um), so every bit sees the same RC and the same off-drain share. The off-level diode is back at 56/0.15 in eight fingers, 17 times the widest switch. The wider switches cost band 15 some speed through their off drains, and the ring bench (`signoff sim signoff/ring_core.toml ring --corner C -j 1`, extracted) then read band 15 at 918.7 MHz at ss and band 0 at 539.6 MHz at ff at the window's ends, against 1013.7 and 582.9 MHz with C5's switches. Both rows keep their margins.

With the binary switches the vco bench read the hold margin as 231 mV at tt and 145 mV at ss, but 35 mV at ff, under the 40 mV of the design row. At 1.89 V and -40 °C search took band 7 for 800 MHz just under mid-rail (band 7 runs 801 MHz at 0.945 V), and at 125 °C band 7 needs 1.265 V for it, because the ring slows by 7.5 to 9.5% hot at ff. Search takes the band nearest the target at mid-rail, so the hold at ff depends on where the targets fall between two bands. A scan of the measured curves, scaled by a common factor with the hot curves taken as the cold ones times the hot-to-cold ratio of the tuned bands, put every target's margin at ff over 40 mV for a lift of 1.0 to 2.0%, and kept tt and ss above 100 mV. Commit 98c688a narrows vco_ctrl's nfet diode from 3 to 2.96 um, which lifts every band by about 1.3%.

| vco bench, extracted ring | tt | ss | ff |
|---|---|---|---|
| Hold margin, commit 0e6a715 (mV) | 231 | 145 | 35 |
| Hold margin, commit 98c688a (mV) | 85 | 127 | 60 |
| Least search margin, commit 98c688a (%) | 7.56 | 4.92 | 10.52 |
| Least Kvco/f over the window, commit 98c688a (1/V) | 0.228 | 0.181 | 0.233 |

The runs were `signoff sim signoff/sukvane.toml vco --corner C -j 1` at each corner, on the extracted ring. The hold margin at tt fell from 231 to 85 mV with the lift: at 1.8 V search at -40 °C now takes band 11 for 800 MHz, which needs 1.215 V at 125 °C. The scan at tt compared each end of the range with 27 °C rather than the two ends with each other, so it missed that case. It also takes one temperature ratio for every band and no second supply, so it is a guide to where the targets fall and not a measurement.

## Not run

- Apart from the search margin at ff, the vco bench with the 1.42 capacitors is not reported here. Its figures on the drawn ring, and those of the loop, phases, model, converter and power-down benches, which now all simulate the extracted ring, are in the README.
- The sensitivity run for the ring's share of phase spacing was not run for this note.
- The off plates' settling after a band change, with the smaller switches and off-level diode, was not simulated.
- The vbn pole with the larger tail area was not checked against the fine crossover.
