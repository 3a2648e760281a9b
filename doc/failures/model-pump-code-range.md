# Band search can't find a pump code for the oscillator's gain

## Seen

The model bench at tt raised cal_fail for every divide ratio. The gain windows of the chosen bands (2, 4 and 5 for N = 6, 7 and 8) counted 42, 48 and 52 edges between VDD/3 and 2VDD/3, so the wanted pump scale came out at 0.453, 0.462 and 0.487, under the lowest allowed scale of 0.652 (code 00 over 1.15). Kvco/f at the lock points was 0.79, 0.77 and 0.74 /V. Held at code 00 as a diagnostic, the model gave a fine bandwidth of 4.22 to 4.55 MHz (limit 4) and a coarse bandwidth of 9.40 to 10.02 MHz (limit 10), with phase margins of 66° (fine) and 57° (coarse).

## Cause

The pump code is sized for Kvco/f of 0.33 /V at code 01, and can only correct 0.22 to 0.44 /V. The ring's bands run at about twice that gain, so no code brings `Icp·Kvco/f` back to its nominal value, and search reports an error rather than clamping the code.

## Fix

The oscillator was redesigned to bring Kvco/f of every band into 0.22 to 0.44 /V between VDD/3 and 2VDD/3 (commit 2ed1ce9). With its tuning curves the search at tt picks codes 10, 10 and 01 (wanted scales 1.118, 1.232 and 1.102), and at ss code 10 for every ratio. Had the gain stayed near 0.75 /V, the pump unit would have had to be cut instead: a fine pump of about 9 uA and a coarse pump of about 22 uA at code 01 put the fine bandwidth near 2.6 MHz in the model.

## Run

`signoff sim signoff/sukvane.toml model --corner tt -j 1 --out build/model/model-tt`, schematic blocks, the oscillator as of commit ded7119.
