# Phase converter and ring mismatch

## Seen

The phases bench at 800 MHz in the band that search takes, with the kit's mismatch models over 30 samples, gives a largest spacing error of 43.7 to 244.0 ps at tt, 22.5 to 118.5 ps at ss and 57.1 to 283.3 ps at ff, against 10 ps. The duty cycle ranges from 23.3 to 58.4% at tt. At ff two samples leave ph5 below 0.7 V, so it never crosses VDD/2. The converter deck gives an edge spread of 55.5 ps (rise) and 35.0 ps (fall) sigma at tt, against a budget of about 1 ps. These are `signoff sim signoff/sukvane.toml phases` and `converter` at each corner with `--samples 30`, on the circuits of commit fc5fb12.

Without mismatch the same decks give spacing errors of 0.18, 0.50 and 0.11 ps and phase duty cycles of 49.1, 52.6 and 47.8% at tt, ss and ff, so the spread comes from mismatch and the duty error at ss and ff from the converter's unequal paths.

## Cause

The converter is an nfet pair of 1.5/0.15 with a pfet mirror, a threshold replica and two inverters. Its input-referred offset is tens of mV, and at the ring's slope of about 5 V/ns a 40 mV offset moves an edge by about 8 ps, so converters far out in the spread move by a large part of a spacing.

The ring contributes too. Exploratory runs of the oscillator with its converters at tt in band 5 at vctrl 0.9 V, read from the differential crossings of the ring nodes over 14 ns, gave a largest spacing deviation of up to 8.8 ps over 28 samples. The tail devices dominate. With every tail at w 24, l 1 (four times the area) the largest deviation fell to 4.35 ps over 14 samples, while loads of four times the area gave up to 9.4 ps. The larger tail also raised the ring from 756 to 835 MHz, so it needs the vco_ctrl diode and replica tail at the same length to keep the band plan.

## Attempts

Six converters were tried against a sine drive at 800 MHz on the ring's swing in a deck like `benches/converter.sp`, with a second converter on the complementary inputs, and none of them went in. Attempts 7 and 8 ran in the sign-off benches; attempt 8 is the converter in the product.

1. An AC-coupled inverter on each input, self-biased through 500 kΩ of xhigh_po from its own output, with weak cross-coupled inverters between the two sides. With the first inverters at l 0.5 (w 1 and 2.5) the cross-coupled pair held its state and no output edge came at any corner. The first runs with the first inverters at l 0.15 carried deck parameters named `XW` and `XL`, which replace the kit's own `xw` and `xl` (`doc/failures/kit-parameter-names.md`), so their figures are void. A rail-to-rail output fed back through the resistor centres the input on the output's mean, not on the inverter's threshold, so the threshold's mismatch is only divided by about 1.5.
2. An nfet pair of w 4, l 1 (4 µm²) with 16 kΩ loads of xhigh_po (1.41 wide), a 60 µA tail, and the AC-coupled inverters of attempt 1 behind it. Over 30 samples at tt the edges spread by 5.0 ps (rise) and 5.9 ps (fall) sigma, of which the pair's own output crossing took 1.4 ps. The duty cycle without mismatch was 51.7, 53.3 and 50.5% at tt, ss and ff. Twelve of them slowed the ring in band 5 at vctrl 0.9 V from 756 to 302 MHz, because each input carries about 30 fF and each ring node three inputs.
3. Two resistor-loaded pairs (w 2, l 0.25, 40 µA each) and DC-coupled inverters tied by cross-coupled inverters. The second pair's output common mode follows the load resistance times the beta multiplier's current, from 0.87 V at ss to 1.27 V at ff, so the inverters' crossing level moved and the duty cycle without mismatch was 49.3, 52.2 and 48.3% with the stronger tie. With AC coupling and self-bias in front of the tied inverters instead, it was 49.9, 52.7 and 48.9%, the edges spread by 6.9 ps sigma over 29 samples at tt, the ring fell to 685 MHz, and the deck's supply current rose from 3.5 to 7.1 mA, past what the 12 mW row leaves.
4. A symmetric amplifier with the present pair (1.5/0.15): pfet diode loads mirrored into two complementary outputs, nfet mirrors, a weak latch between the outputs, then inverters. The duty cycle without mismatch was 34 to 46% over tt, ss and ff, because the pfet and nfet mirrors turn the two edges at different rates. Regular pfets do not help at longer lengths, since pfet_01v8 at w 2, l 0.5 needs 1.43 V of source-gate voltage for 31 µA.
5. A resistor-loaded pair of w 1.5, l 0.3, then two copies of the present mirror amplifier with its threshold replica, fed in opposite senses, whose inverters are tied by cross-coupled inverters. Each edge of the tied pair then comes once through the fast and once through the slow side of an amplifier, so their crossing sat at 50.00% at every corner, and the output's duty cycle without mismatch was 49.40, 50.47 and 49.54% at tt, ss and ff, inside the ±1% row. Under mismatch the edges spread by 85 ps sigma and 4 of 30 samples lost edges, because the first pair limits its output to 0.6 V differential and the small amplifiers behind it keep their tens of mV of offset.

6. A resistor-loaded pair with the present input size (1.5/0.15, 40 µA, 15 kΩ of xhigh_po 1.41 wide), a second resistor-loaded pair (2/0.25, 30 µA, 25 kΩ), AC coupling through 8 fF into two inverters self-biased through 500 kΩ and tied by cross-coupled inverters at l 0.3, then three stages to the output (wn 0.84, 2 and 6; wp 2.1, 5 and 12) whose skews cancel. Without mismatch the duty cycle was 50.14, 49.73 and 50.21% at tt, ss and ff, because the tie takes out the inverters' common threshold offset and the three stages of equal fanout cancel each other's skew at every corner (with two stages the driver alone added 2.4% at ss). The ring's frequency in band 5 at vctrl 0.9 V moved only from 756 to 753 MHz, and the oscillator deck's supply current rose from 3.5 to 5.2 mA. Over 24 samples at tt the edges spread by 16.4 ps (rise) and 14.8 ps (fall) sigma, of which 6.5 ps was already at the first pair's output: at its slew rate of about 4 V/ns, the first pair's 10 mV of offset times its gain of 3.6 costs more than at the input. In the ring the self-bias had not settled after 14 ns (ph3 to ph4 was 24 ps off without mismatch), and the oscillator deck ran three times slower.

7. Attempt 1 with its sizes corrected: a 2 x 2 MIM capacitor from each ring node into an inverter of w 1.4 and 3.5 at l 0.15, self-biased through 147 kΩ of xhigh_po, a tie of w 0.6, l 0.3, and attempt 6's three output stages (like `circuits/phase_buf.spice` of commit 9d51db9 without its followers and with xhigh_po for the self-bias). The converter deck gave edge spreads of 6.1 / 3.2, 6.7 / 3.7 and 4.9 / 2.6 ps sigma (rise / fall) at tt, ss and ff, and duty errors without mismatch of +0.31, +0.69 and +0.36%. In the phases bench at tt, 22 samples ran, with duty cycles of 48.9 to 50.6% in the first four and spacing errors of 9.7 to 15.2 ps; the other 8 found no operating point (`converter-self-bias-operating-point.md`). It was taken back, because the coupling capacitor handed the first inverter's Miller load to the ring, which bent the tuning curves, and the logic's search raised cal_fail at ss and ff (`converter-ring-load.md`). Size sweeps of the same converter deck at tt, 30 samples: first inverters of w 1 and 2.5 gave 7.5 / 5.2 ps, w 2 and 5 with a 3 x 3 capacitor 3.9 / 3.7 ps but slowed band 5 at 0.9 V to 658 MHz, and w 6 and 15 with a 6 x 6 capacitor and doubled output stages 2.3 / 1.9 ps. A sensitivity run, each device's threshold moved by its Pelgrom sigma, put most of the spread on the first inverter's devices (about 2.5 ps each at w 1.4 and 3.5) and about 1 ps on each of the three output stages.
8. Attempt 7 behind a source follower on each input, so that the ring sees only the followers' gates. Regular nfet followers ran the ring 3% faster (w 2) or shifted its drift with temperature at ss (w 3), and the hold margin failed (`converter-ring-load.md`). With native followers (nfet_03v3_nvt, w 3, l 0.5, 40 µA tails from nbias) the ring runs within 0.6% of its frequency with the nfet-pair converter, and every VCO row met before is met again. This is the product's converter. Its figures:

   | Figure | tt | ss | ff |
   |---|---|---|---|
   | Edge spread, rise / fall (ps sigma, 30 samples, converter deck) | 5.49 / 5.43 | 6.12 / 6.34 | 3.96 / 4.46 |
   | Duty error without mismatch (%, converter deck) | +0.41 | +0.80 | +0.25 |
   | Largest spacing error, 30 samples (ps, phases bench) | 6.75 to 22.04 | 8.48 to 26.34 | 4.04 to 16.40 |
   | Phase duty cycle, 30 samples (%, phases bench) | 48.81 to 51.05 | 48.66 to 51.54 | 49.37 to 51.24 |

   The oscillator deck draws 4.97 mA against 3.53 mA with the nfet-pair converter (band 5 at 0.9 V, tt), because each first inverter rests at its threshold. The tie fault of `tests/faults/converter_tie_gate.patch` gave duty errors of -3.60, -2.03 and -4.37%.

## Fix

Partly fixed. Attempt 8 holds the duty cycle inside the ±1% row without mismatch and the phases' duty cycles inside 47 to 53% under mismatch at every corner, and it cut the largest spacing error at tt from 244 to 22 ps. The edge spread of about 5.5 ps sigma is still far from the 1 ps budget, and the spacing row is not met.

The spacing row is out of reach with this ring within the power row, by the attempts above and this analysis. The phases bench reads the largest of 240 spacings over 30 samples, so its spacing sigma must stay under about 3.2 ps for 10 ps. The ring's own tails give about 2.7 ps, or about 1.6 ps at four times their area, which leaves each converter edge about 1.1 to 1.9 ps sigma. The converters measured here fall from 7.5 to 5.5 to 3.9 ps as the first inverters grow from w 1 to 1.4 to 2, and reach 2.3 ps at w 6 with doubled output stages, so 1.5 ps would need first inverters of about ten times today's width. Each first inverter rests at its threshold and draws its current all the time: with pd high and a still input two converters draw 306 µA, about 70 µA for each first inverter, so 24 first inverters of ten times that width would draw about 17 mA, where the whole 12 mW row allows 6.7 mA at 1.8 V. A converter whose first stage does not rest in conduction, or a ring that drives a larger pair at a lower supply current, is the way on; both change the band plan.

## Runs

The figures under Seen come from the signoff runs named there. Attempt 8's figures come from `signoff sim signoff/sukvane.toml converter` at each corner with `--samples 30` on commit 9d51db9, and `phases` likewise on commit 00a9271, whose phases deck starts the divider's clock low, from the schematic. The exploratory ring and converter runs used decks like the phases and converter decks with the kit's `tt_mm` models and seeds 1 to 30, and were not committed.
