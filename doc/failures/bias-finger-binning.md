# Pump reference fingers out of the model bin

## Seen

The first pump reference used one wide device each for the reference pfet (w=32 l=2) and the ncp diode (w=16 l=2), against pump fingers of w=8 and w=4. At tt a pump finger carried 2.62 uA up and 2.23 uA down where 2.47 uA was expected, a 16% up-to-down mismatch from the reference alone.

## Cause

The kit's transistor models are binned by finger width. A w=32 pfet and a w=8 pfet at the same bias fall in different bins and differ by 6%, and the nfet pair by 12%.

## Fix

The reference devices are drawn as fingers of the pump's own width (w=32 nf=4 and w=16 nf=4), so every finger uses the same bin. A pump finger then carries 2.46 uA up and 2.52 uA down at mid-rail.

## Run

Operating point of bias_gen with one pump finger of each type held at 0.9 V, tt, 1.8 V, 27 °C, before and after the change.
