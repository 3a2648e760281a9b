# Phase converter power-down

## Seen

The converter had no power-down input. With pd high its first inverters and tie rested at their thresholds, and two converters drew 306 µA in the converter deck, so the twelve drew about 1.8 mA.

Each power-down scheme that was tried first moved the duty cycle without mismatch. These figures come from the converter deck at ss, 1.71 V and -40 °C without mismatch, from the schematic, against -1.10% for the converter of commit 678c68b:

| Scheme | Duty error (%) |
|---|---|
| Clamps on the first inverters' inputs, and a transmission gate of w 0.42 between bp and the self-bias resistor | -3.67 |
| The same with gates of w 1 | -4.04 |
| The same with lvt devices (pfet l 0.35) | -3.52 |
| Clamps on the inputs alone, no switch | -1.73 |
| Resistor split in two, lvt transmission gate of w 0.42 between the halves, clamps at the middle | -2.39 |
| The same with gates of w 2 and w 6 | -2.13, -2.48 |
| Split resistor and clamps at the middle, with a wire in place of the gate | -1.03 |

Rail switches on the first inverters instead, two header and two footer devices, moved the duty error at ss (125 °C) from +0.80% to +1.15% at twice the inverter's width, +1.00% at four times and +0.90% at eight times. Only the switches that the power-down levels need (a header on one side and a footer on the other) gave +2.19% at ss, or -2.13% at ss and -40 °C with the levels reversed.

## Cause

A switch in the self-bias path sits near mid-rail, where neither half of a transmission gate is far above its threshold at ss and -40 °C (the regular nfet of w 0.42 conducts 6 µS there, the lvt one 66 µS). Its conductance then follows the swing, and the path rectifies a little of it, which pulls the input's resting level 10 to 30 mV below where it rests without the switch. A linear 15 kΩ in the same place moved nothing. Clamp drains on the inputs take a share of the coupled swing.

## Fix

Each first inverter has a header of 28/0.15 and a footer of 11.2/0.15 in four fingers, whose gates see the whole supply. Clamps of minimum size hold bp high and bn low in power-down, where the tie agrees with them, and the self-bias resistors then carry both inputs to the same rails, so no current flows through them. The output rests low, which keeps the divider's dynamic nodes defined. Each side carries the other's clamp, switched off, so that both tied nodes see one load.

With pd high the twelve converters draw 0.024 µA together, and the whole core 30.3 µA with vctrl held at 1.3 V, of which vco_ctrl draws 25.9 µA, range_det 3.1 µA and ring_core 1.0 µA (powerdown bench at tt on commit e71202a, schematic, split by a sense source on each block's supply in a copy of its deck). With pd low the switches draw no standing current, and the converter deck's supply current at tt is 0.739 mA against 0.765 mA with the converter of commit 678c68b.

## Runs

`signoff sim signoff/sukvane.toml powerdown --corner tt` on commit e71202a. The converter deck (`benches/converter.sp`) and its waveforms, rerun by hand with each scheme in place of `circuits/phase_buf.spice`, at ss and -40 °C and at ss, on the decks that `signoff sim signoff/sukvane.toml converter` wrote. None of these runs was committed.
