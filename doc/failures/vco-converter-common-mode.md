# Self-biased converter stuck at the ring's common mode

## Seen

The first phase_buf was a self-biased complementary amplifier (nfet and pfet input pairs sharing one bias node) followed by two inverters. Its output swung only from 0.39 to 0.79 V and every phase output stayed low.

## Cause

The ring swings between VDD and about 1.0 V, so its common mode sits near 1.35 V. That leaves the regular pfet input pair (threshold 0.62 V at L 0.15) with under 0.45 V of source-gate voltage, so only the nfet half works and pulls the output low.

## Fix

The converter is an nfet pair with a pfet mirror load and a 40 uA tail mirrored from nbias, followed by two inverters. Its output then swung from 0.37 V to VDD.

## Run

Tuning bench at tt, band 7, vctrl 0.9 V, with the converter's internal nodes saved.
