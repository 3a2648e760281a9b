# Latch-up reach in the band banks

## Seen

Magic's full rules reported LU.2 (N-diffusion more than 15 um from a P-tap) on every band switch and band inverter nfet, and LU.3 on the top inverter's pfet. The kit's KLayout deck has no latch-up rule and passed the same GDS.

## Cause

The banks stand 16 um tall between the vdd rail and the vss rail above them, and the only taps were in those two rails.

## Fix

Each bank carries a vss tap column under its vss strap, the inverter column has one P-tap column beside the voff line and an N-tap column under its vdd line. Where a tap column meets a rail's tap, the last 0.7 um is drawn without contacts (`bridge_taps`), because contacts there come closer than 0.19 um to the rail's own row, and a gap in the diffusion instead leaves the two psdm shapes 0.18 um apart (psdm.1).
