# Ring spacing share above 1.2 ps

## Seen

The phases bench reads the ring's own spacing share, the rms of the eight spacing errors of its differential crossings, at 2.60 ps rms over 30 samples at tt (up to 4.39 ps in one sample) against the 1.2 ps design row (commit 6efe06f, schematic, three-bit ring).

With sixteen bands the phases bench takes band 12 at vctrl 0.9073 V at tt and reads 0.96 to 4.16 ps over the 30 samples, 2.63 ps rms over all samples (commit bd829e4, schematic), so the share is unchanged by the new ladder.

## Sensitivity

`scripts/ring_sensitivity.py` runs the phases deck at tt without mismatch, then moves one ring device's threshold by its own sigma at a time, through a source in its gate, and reads the change of the eight ring spacings. The sigma comes from the kit's mismatch term of `delvto` in the continuous models (the term that the `_mm` sections switch on), so it is 1.52 mV for a tail (12/0.5), 3.96 mV for an input device (4/0.3) and 10.63 mV for an lvt load (3/0.35). A group's share is the root sum of squares of its devices' changes, which is the rms spacing error that the group's random mismatch gives.

| Group | Devices | One device, one sigma (ps rms) | Group (ps) |
|---|---|---|---|
| Bias loads (`Xbias_*`, gate on vbp) | 8 | 0.99 | 2.80 |
| Diode loads (`Xdiode_*`) | 8 | 0.56 | 1.60 |
| Input pairs (`Xin*`) | 8 | 0.51 | 1.44 |
| Tails (`Xtail*`) | 4 | 0.21 | 0.43 |
| All | 28 | | 3.56 |

The run was made on ring_core of commit 753f9f9 (sixteen bands) at band 12 and vctrl 0.9073 V, which the vco bench's tt curves give for 800 MHz (802 MHz in the nominal run), with the tt header of that vco run, schematic. Stages 1 and 2 gave the same figures to 0.001 ps, so `--first-stage` moves stage 1 alone and counts it four times.

The sum of 3.56 ps lies about 1.35 times above the 2.63 ps rms of the bench's 30 samples. The cause was not found. Thirty samples leave about 13% of uncertainty on an rms, and the run adds one-sigma changes as if they were linear and independent, so the table ranks the groups rather than giving the share itself.

The loads, not the tails, set the spacing error. The lvt pfet's matching constant (10.89 mV um) is more than three times the nfet's, and a load's threshold moves the level at which its node crosses its partner. By the table, tails of four times the area would take the share from 3.56 only to about 3.54 ps.

## Attempts

| Attempt | Change | Ring share (ps, sensitivity run) | Nominal frequency (MHz) |
|---|---|---|---|
| A | none (loads 3/0.35) | 3.56 | 802 |
| B | bias loads and the replica's bias load at L 0.7 (3/0.7 and 0.75/0.7) | 3.26 (bias loads 1.72, diode loads 2.20, inputs 1.58, tails 0.58) | 785 |

Attempt B was a sensitivity run with `--first-stage` on the same point and was not taken into the ring. A longer bias load halves its own share, but the diode then carries more of the current at the swing point and its share grows, so the whole falls by only 8%.

## Cause

At a fixed current a device's spacing share falls with the square root of its area, while its capacitance on the ring node grows with its area (the diode's gate and both loads' drains) or with its width. 1.2 ps from 3.56 needs the loads and input pairs about nine times larger in area. Where the added capacitance sits on the ring's nodes, the frequency falls with it, and the fastest band already clears 800 MHz by only 5.4% at ss (843.5 MHz) and 6.3% at ss and -40 °C (850.3 MHz) in the vco runs of commit 154220b. By hand estimate, buying that back needs about three times the ring's current, about 2.5 mW more, while the core draws 9.1 mW against 12 mW. This was not simulated. The diode and replica must keep their current ratios to the ring, so the ring's current can't be raised from the ring side.

## Tail bias pole

`scripts/vbn_pole.py` reads the operating point of the oscillator at the window's low end (vctrl 0.5 V, band 15), where vbn carries the least current, and divides the gm of vco_ctrl's diode by the summed gate and drain capacitance on vbn. With the present tails (12/0.5) the pole sits at 301 MHz at tt, 236 MHz at ss, 388 MHz at ff, 289 MHz at ss and -40 °C and 276 MHz at ff, 1.71 V and 125 °C (about 145 to 160 fF on vbn), at least 135 times the fine crossover of 1.75 MHz (headers of the vco runs of commit 753f9f9, schematic). Tails of four times the area would put about 600 fF on vbn, still above 50 MHz.

## Fix

Not fixed. The ring's sizes are unchanged, and `ring_spacing_share` stays open. A ring share of 1.2 ps needs either more ring current than the power row leaves with these loads, or loads with a lower matching constant (the regular pfet's is 5.86 mV um), which changes the swing and the replica and the swing reference of vco_ctrl together.
