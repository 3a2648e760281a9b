# Converter duty cycle moved with the corner

## Seen

With the nfet-pair converter driving the first inverter directly, the duty cycle of ph0 near 700 MHz was 50.4% at tt, 47.3% at ss and 53.3% at ff (ph4 53.8%), which leaves no margin for mismatch inside 47 to 53%.

## Cause

The amplifier output swings from its tail node to VDD, and the first inverter switches where its own threshold lies. Both levels move with process and temperature, and the edge that has farther to travel is late by the difference over the slew rate.

## Fix

A diode-connected inverter with the first inverter's ratio (wn 0.42, wp 1.3 against wn 0.84, wp 2.6) loads the amplifier output. The output now rests at the inverter threshold and crosses it when the amplifier's output current is zero, which is when inp equals inn. The duty cycle became 49.7% at tt, 52.0% at ss and 49.0% at ff near 700 MHz, and 49.4% at tt near 845 MHz. The replica costs 11 transistors a converter and about 0.6 mW over the twelve.

## Run

Tuning bench at tt, ss and ff, band 4, vctrl 0.9 V, duty cycle of ph0 and ph4 from their rising and falling crossings of VDD/2.
