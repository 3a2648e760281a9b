# Phase converter and ring mismatch

## Seen

The phases bench at 800 MHz in the band that search takes, with the kit's mismatch models over 30 samples, gives a largest spacing error of 43.7 to 244.0 ps at tt, 22.5 to 118.5 ps at ss and 57.1 to 283.3 ps at ff, against 10 ps. The duty cycle ranges from 23.3 to 58.4% at tt. At ff two samples leave ph5 below 0.7 V, so it never crosses VDD/2. The converter deck gives an edge spread of 55.5 ps (rise) and 35.0 ps (fall) sigma at tt, against a budget of about 1 ps. These are `signoff sim signoff/sukvane.toml phases` and `converter` at each corner with `--samples 30`, on the circuits of commit fc5fb12.

Without mismatch the same decks give spacing errors of 0.18, 0.50 and 0.11 ps and phase duty cycles of 49.1, 52.6 and 47.8% at tt, ss and ff, so the spread comes from mismatch and the duty error at ss and ff from the converter's unequal paths.

## Cause

The converter is an nfet pair of 1.5/0.15 with a pfet mirror, a threshold replica and two inverters. Its input-referred offset is tens of mV, and at the ring's slope of about 5 V/ns a 40 mV offset moves an edge by about 8 ps, so converters far out in the spread move by a large part of a spacing.

The ring contributes too. Exploratory runs of the oscillator with its converters at tt in band 5 at vctrl 0.9 V, read from the differential crossings of the ring nodes over 14 ns, gave a largest spacing deviation of up to 8.8 ps over 28 samples. The tail devices dominate. With every tail at w 24, l 1 (four times the area) the largest deviation fell to 4.35 ps over 14 samples, while loads of four times the area gave up to 9.4 ps. The larger tail also raised the ring from 756 to 835 MHz, so it needs the vco_ctrl diode and replica tail at the same length to keep the band plan.

## Attempts

Six converters were tried against a sine drive at 800 MHz on the ring's swing in a deck like `benches/converter.sp`, with a second converter on the complementary inputs. None is in the product.

1. An AC-coupled inverter on each input, self-biased through 500 kΩ of xhigh_po from its own output, with weak cross-coupled inverters between the two sides. With the first inverters at l 0.5 (w 1 and 2.5) the cross-coupled pair held its state and no output edge came at any corner. The first runs with the first inverters at l 0.15 carried deck parameters named `XW` and `XL`, which replace the kit's own `xw` and `xl` (`doc/failures/kit-parameter-names.md`), so their figures are void. A rail-to-rail output fed back through the resistor centres the input on the output's mean, not on the inverter's threshold, so the threshold's mismatch is only divided by about 1.5.
2. An nfet pair of w 4, l 1 (4 µm²) with 16 kΩ loads of xhigh_po (1.41 wide), a 60 µA tail, and the AC-coupled inverters of attempt 1 behind it. Over 30 samples at tt the edges spread by 5.0 ps (rise) and 5.9 ps (fall) sigma, of which the pair's own output crossing took 1.4 ps. The duty cycle without mismatch was 51.7, 53.3 and 50.5% at tt, ss and ff. Twelve of them slowed the ring in band 5 at vctrl 0.9 V from 756 to 302 MHz, because each input carries about 30 fF and each ring node three inputs.
3. Two resistor-loaded pairs (w 2, l 0.25, 40 µA each) and DC-coupled inverters tied by cross-coupled inverters. The second pair's output common mode follows the load resistance times the beta multiplier's current, from 0.87 V at ss to 1.27 V at ff, so the inverters' crossing level moved and the duty cycle without mismatch was 49.3, 52.2 and 48.3% with the stronger tie. With AC coupling and self-bias in front of the tied inverters instead, it was 49.9, 52.7 and 48.9%, the edges spread by 6.9 ps sigma over 29 samples at tt, the ring fell to 685 MHz, and the deck's supply current rose from 3.5 to 7.1 mA, past what the 12 mW row leaves.
4. A symmetric amplifier with the present pair (1.5/0.15): pfet diode loads mirrored into two complementary outputs, nfet mirrors, a weak latch between the outputs, then inverters. The duty cycle without mismatch was 34 to 46% over tt, ss and ff, because the pfet and nfet mirrors turn the two edges at different rates. Regular pfets do not help at longer lengths, since pfet_01v8 at w 2, l 0.5 needs 1.43 V of source-gate voltage for 31 µA.
5. A resistor-loaded pair of w 1.5, l 0.3, then two copies of the present mirror amplifier with its threshold replica, fed in opposite senses, whose inverters are tied by cross-coupled inverters. Each edge of the tied pair then comes once through the fast and once through the slow side of an amplifier, so their crossing sat at 50.00% at every corner, and the output's duty cycle without mismatch was 49.40, 50.47 and 49.54% at tt, ss and ff, inside the ±1% row. Under mismatch the edges spread by 85 ps sigma and 4 of 30 samples lost edges, because the first pair limits its output to 0.6 V differential and the small amplifiers behind it keep their tens of mV of offset.

6. A resistor-loaded pair with the present input size (1.5/0.15, 40 µA, 15 kΩ of xhigh_po 1.41 wide), a second resistor-loaded pair (2/0.25, 30 µA, 25 kΩ), AC coupling through 8 fF into two inverters self-biased through 500 kΩ and tied by cross-coupled inverters at l 0.3, then three stages to the output (wn 0.84, 2 and 6; wp 2.1, 5 and 12) whose skews cancel. Without mismatch the duty cycle was 50.14, 49.73 and 50.21% at tt, ss and ff, because the tie takes out the inverters' common threshold offset and the three stages of equal fanout cancel each other's skew at every corner (with two stages the driver alone added 2.4% at ss). The ring's frequency in band 5 at vctrl 0.9 V moved only from 756 to 753 MHz, and the oscillator deck's supply current rose from 3.5 to 5.2 mA. Over 24 samples at tt the edges spread by 16.4 ps (rise) and 14.8 ps (fall) sigma, of which 6.5 ps was already at the first pair's output: at its slew rate of about 4 V/ns, the first pair's 10 mV of offset times its gain of 3.6 costs more than at the input. In the ring the self-bias had not settled after 14 ns (ph3 to ph4 was 24 ps off without mismatch), and the oscillator deck ran three times slower.

## Fix

Not fixed. Attempts 5 and 6 show how the duty cycle can be held at every corner: two equal paths fed in opposite senses and tied, so that a common threshold offset or an unequal path cancels, and an output chain of three stages of equal fanout. What is missing is the offset. Each stage ahead of the tie must slew faster than its own offset times its gain divided by the wanted edge error, so a stage with 10 mV of offset, a gain of 3 and 10 fF on its outputs needs about 300 µA for 1 ps, and a larger input pair with a low-gain, fast first stage is cheaper. An edge spread of about 1 ps needs an input pair of 1 to 4 µm² at the ring's slope, and gain with enough bandwidth ahead of the small amplifiers. Twelve such converters carry up to two and a half times the ring's own node capacitance (a node carries about 42 fF in band 5, from the ring's frequency with added capacitance at tt), so the ring must be scaled up with its band capacitors and switches, and its tail devices enlarged, within the 12 mW power row. That is a new band plan, with every VCO row run again.

The present input pair (1.5/0.15) sets a floor that no later stage removes. From the kit's mismatch constant of 3.36 mV·µm it carries 10 mV of differential offset sigma, which is 2 ps at the ring's 5 V/ns. Together with the ring's own spread (about 2.7 ps sigma of spacing, or about 1.6 ps with the larger tails), the spacing spreads by 3.3 to 3.9 ps sigma, and the worst of 240 spacings would lie near 11 to 13 ps, above the 10 ps row. A converter with the present input load therefore cannot meet the spacing row, and the band plan has to change with it.

## Runs

The figures under Seen come from the signoff runs named there. The exploratory ring and converter runs used decks like the phases and converter decks with the kit's `tt_mm` models and seeds 1 to 30, and were not committed.
