# Converter duty cycle moved with the corner

## Seen

With the nfet-pair converter driving the first inverter directly, the duty cycle of ph0 near 700 MHz was 50.4% at tt, 47.3% at ss and 53.3% at ff (ph4 53.8%), which leaves no margin for mismatch inside 47 to 53%.

## Cause

The amplifier output swings from its tail node to VDD, and the first inverter switches where its own threshold lies. Both levels move with process and temperature, and the edge that has farther to travel is late by the difference over the slew rate.

## Fix

A diode-connected inverter with the first inverter's ratio (wn 0.42, wp 1.3 against wn 0.84, wp 2.6) loads the amplifier output. The output now rests at the inverter threshold and crosses it when the amplifier's output current is zero, which is when inp equals inn. The duty cycle became 49.7% at tt, 52.0% at ss and 49.0% at ff near 700 MHz, and 49.4% at tt near 845 MHz. The replica costs 11 transistors a converter and about 0.6 mW over the twelve.

## Run

Tuning bench at tt, ss and ff, band 4, vctrl 0.9 V, duty cycle of ph0 and ph4 from their rising and falling crossings of VDD/2.

## Seen again at 800 MHz

The converter deck (one converter on the ring's swing at 800 MHz, without mismatch) gives a duty error of -0.51, +2.72 and -1.82% at tt, ss and ff, against the ±1% row. The two output inverters cause most of it: in a deck that measured each internal node, the last inverter alone added 2.4% at ss.

## Three output stages, tried and taken back

With the amplifier's inputs swapped and three output inverters of about equal fanout, each edge passes one rising and one falling transition of stages with about the same skew, and the skews cancel at every corner. Two sizings were built and run, and neither is in the product.

- Middle stage wn 1.4, wp 4 and last stage wn 6, wp 16: the converter deck gave +0.62, -0.53 and +0.72% at tt, ss and ff, and a wp-copied-from-wn fault in the last stage gave -4.33, -6.84 and -2.93%. Its faster edges made every oscillator deck take smaller steps. The clean-clone CI of commit 082bcab, which had it, passed, but the vco bench needed 19.6 processor-minutes at tt against 11.1, the model bench 14.4 against 8.4, the whole sign-off 254.5 processor-minutes, and the tt loop bench 45.8 minutes of wall time, past the 40 that a bench may take.
- Middle stage wn 0.6, wp 1.95 and the earlier driver (wn 2, wp 5.5) as the last stage: +0.21, +0.30 and +0.71%, the same fault at -15.56, -23.06 and -11.39%, and the oscillator decks about 15% slower than with two stages. The vco bench at ff then stopped, because the hold deck of band 1 at -40 °C and 1.71 V failed its operating point and used its 420 s of processor time twice, the second time with the 0.3 V kick (`doc/failures/vco-hold-sweep-stall.md`).

Both need the hold deck's start made robust before the converter can change, and the second needs a crossing check too (-1.86% at ss and -40 °C, +2.50% at ff, 1.71 V and 125 °C).
