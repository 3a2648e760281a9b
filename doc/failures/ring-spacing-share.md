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

Attempts C to H were made on top of commit fb203fc, each as its own commit on the ring and vco_ctrl. Every figure below is from the schematic at tt. The ring shares come from `scripts/ring_sensitivity.py --first-stage` with the tt header of a loop run (band 12, vctrl 0.9073 V from `benches/phases_point.spice`). The currents, swing and frequency come from the same phases deck without mismatch, with the ring and vco_ctrl on their own supply sources, averaged from 6 to 12 ns. The bench scales every spacing to the 1.25 ns period, so a share read from a ring off 800 MHz stands for that ring locked at 800 MHz. The present ring was run again at fb203fc as the reference.

| Attempt | Commit | Change | Ring share (ps) | Groups: bias load, diode load, input, tail (ps) | Frequency (MHz) | Ring current (mA) | vco_ctrl (mA) |
|---|---|---|---|---|---|---|---|
| A | fb203fc | none | 3.49 | 2.74, 1.57, 1.41, 0.41 | 816 | 0.706 | 0.155 |
| C | 5f2ac7d | regular pfet loads 12/0.35, replica loads alike, native replica pair | not run | | 344 | 0.686 | 0.158 |
| D | c407110 | C with every ring device, band capacitor and the replica doubled | not run | | 400 | 1.396 | 0.205 |
| E | 7b66342 | regular pfet loads 8/0.15, replica loads 2/0.15 | 5.53 | 5.15, 0.76, 1.64, 0.90 | 690 | 0.684 | 0.155 |
| F | 55eacb5 | lvt bias loads 6/0.7 (the diode's W/L at twice its length), replica's 1.5/0.7 | 2.72 | 1.61, 1.66, 1.32, 0.56 | 728 | 0.702 | 0.153 |
| G | 9b576f6 | F with every ring device, band capacitor and the replica tripled | 1.53 | 0.97, 0.91, 0.72, 0.27 | 928 | 2.133 | 0.246 |
| H | b1caade | F with lvt diode loads 6/0.7 as well, replica's 1.5/0.7 | 2.29 | 1.70, 0.78, 1.18, 0.58 | 540 | 0.703 | 0.150 |

The regular pfet's threshold at L 0.35 leaves a swing of 1.23 V (0.56 to 1.79 V on p1 in attempt C), and a load of 12/0.35 puts about 35 fF of its own gate on the node by hand estimate at the present current. The ring then runs at 344 MHz. Doubling every device and the current (D) reaches only 400 MHz, because at this swing a regular pfet's gate capacitance grows with the current it carries nearly as fast as the current itself. The sensitivity of C and D was not run, since no current inside the power row brings them near 800 MHz.

At L 0.15 the regular pfet keeps the swing near 0.9 V (vbp 0.90 V) with the gate area of the lvt load and half its sigma, but its lower threshold leaves the bias load at a small overdrive, and its group rose from 2.74 to 5.15 ps (E). A load's share follows its sigma times its gm/ID at the crossing, not its sigma alone, and the lvt pfet gives the larger overdrive at a swing of 0.9 V.

A long bias load is cheap, since its gate sits on vbp and only its drain loads the ring node. F keeps the diode's W/L at twice the length and halves the bias load's sigma, and its group fell from 2.74 to 1.61 ps. A long diode as well (H) takes the diode group from 1.66 to 0.78 ps, but it puts four times the gate area on the node and costs 26% of the frequency at the same current. Bought back with current, that is about what scaling F by the same 1.35 times gives (2.34 ps), so H is no cheaper than G's way.

G scales F's ring by three at three times the current and reads 1.53 ps, the square root of 3 under F as expected. It was the only attempt run on the phases bench (`signoff sim signoff/sukvane.toml phases --corner tt -j 2`, commit 9b576f6, 30 samples, schematic).

| Figure (G, tt, 30 samples) | Value |
|---|---|
| `ring_spacing_sigma_ps` | 0.661 to 2.108 ps, 1.29 ps rms, 15 samples above 1.2 ps |
| `spacing_error_ps` (after the converters) | 5.92 to 27.54 ps |
| `duty_min_pct` and `duty_max_pct` | 48.44 to 51.70% |
| `frequency_mhz` | 881 to 992 MHz |

The bench's rms lies 1.19 times under the sensitivity sum (1.35 times for A), and its worst sample lies 1.64 times above its rms.

Band 0, 12 and 15 at vctrl 0.6, 0.9 and 1.2 V were read from one stepped tuning deck a band of `sukvane/vco_curve.py` with its converters, lane loads and ring wiring, with the tt header of a loop run and the ss header of a vco run (1.71 V, 125 °C, high R and C), schematic. The ff corner and the crossings were not run.

| Corner, band | A at fb203fc (MHz) | G at 9b576f6 (MHz) |
|---|---|---|
| tt, band 0 | 403.2, 454.8, 501.7 | 432.2, 482.5, 535.1 |
| tt, band 12 | 727.1, 811.9, 888.2 | 822.6, 908.8, 998.0 |
| tt, band 15 | 903.1, 1002.8, 1091.9 | 1040.3, 1141.9, 1248.2 |
| ss, band 0 | 301.5, 336.9, 369.1 | 331.4, 363.5, 398.6 |
| ss, band 12 | 555.9, 617.0, 670.8 | 639.4, 696.8, 757.6 |
| ss, band 15 | 709.9, 783.9, 847.5 | 823.2, 891.9, 967.2 |

The converters' inputs and the ring wiring do not scale with the ring, so G runs 7 to 10% faster in band 0 and 14 to 16% faster in band 15. Its band plan must be recentred, for example with a larger capacitor unit or a ring current trimmed to the same frequencies, and its slow end at ff was not checked. G also leaves three points unchecked: the off-level clamp of the band switches now sees switches three times as wide, the tails put about three times the capacitance on vbn, and the swing reference still tracks a load of 3/0.35 rather than 6/0.7.

## Cause

At a fixed swing and current a device's spacing share falls with the square root of its area, while the ring node carries the gate of the diode load and the next input pair and the drains of both loads. The loads and input pairs of G lie within a factor of 1.35 of each other, so no single device is left to enlarge, and the share falls only with the square root of the ring's current. A regular pfet load would lower the matching constant, but at L 0.35 its swing and gate capacitance slow the ring by 2.4 times at the same current (C), and at L 0.15 its small overdrive raises the bias load's share (E).

## Tail bias pole

`scripts/vbn_pole.py` reads the operating point of the oscillator at the window's low end (vctrl 0.5 V, band 15), where vbn carries the least current, and divides the gm of vco_ctrl's diode by the summed gate and drain capacitance on vbn. With the present tails (12/0.5) the pole sits at 301 MHz at tt, 236 MHz at ss, 388 MHz at ff, 289 MHz at ss and -40 °C and 276 MHz at ff, 1.71 V and 125 °C (about 145 to 160 fF on vbn), at least 135 times the fine crossover of 1.75 MHz (headers of the vco runs of commit 753f9f9, schematic). Tails of four times the area would put about 600 fF on vbn, still above 50 MHz.

## Fix

Not fixed. The ring's sizes are unchanged, and `ring_spacing_share` stays open.

The row is judged in every sample, so the worst of the 30 must reach 1.2 ps. G reads 2.108 ps there with a ring of 2.133 mA and vco_ctrl of 0.246 mA, 1.52 mA and 2.7 mW above the present ring at the same band and vctrl. These currents are read at band 12 and vctrl 0.9073 V, where G runs at 928 MHz. Locked at 800 MHz it would sit lower in the band at somewhat less current, which was not run. Scaling G on by the square of 2.108/1.2 (3.1 times) would take the ring to about 6.6 mA and vco_ctrl to about 0.76 mA, about 11.7 mW above the present two, which the 12 mW power row can't carry with the core at its present 8.8 mW (not measured in this work). Even an rms of 1.2 ps over the samples needs about 1.15 times G, a ring of about 2.45 mA and about 3.4 mW more than today, and the architecture's budget gives ring_core and vco_ctrl 3.0 mW in all, against 4.3 mW for G. With these symmetric-load cells the ring share of 1.2 ps is therefore out of reach inside the power row. The cheapest step found is F's long bias load, which costs no current and 11% of frequency at a fixed band and vctrl (728 against 816 MHz), and it can be taken with any later change.

