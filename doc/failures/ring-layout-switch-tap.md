# Band switch against the bank's tap column

## Seen

The first drawing of the resized ring (sizes of commit 37d7f74, before it was committed) failed DRC: KLayout reported 32 difftap.3 errors and Magic 432 diff/tap.3 errors, every one between a band switch's diffusion and the vss tap column of its own bank (`signoff run signoff/ring_core.toml --only drawn -j 2`).

## Cause

The switches share a right edge flush with the smallest capacitor's bottom plate. The larger bit 0 capacitor (1.31 um, later 1.36 um) moved that edge from 0.77 to 0.855 um, while the tap column stayed centred 1.275 um from the bank's strap, so the switch diffusion came 0.245 um from the tap, under the 0.27 um that difftap.3 needs.

## Fix

The tap column moved to 1.36 um (`BANK_TAP` in `layout/ring_core.py`), which leaves 0.33 um at the 0.855 um edge and 0.305 um at the present 0.88 um. Both DRC decks then reported 0 errors, and LVS still matched.
