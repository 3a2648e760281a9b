# Coarse up current leaves its window at slow and cold

## Seen

At the slow and cold crossing (ss, 1.71 V, -40 °C, high R and C) the pump deck gave a worst deviation over the tuning window of 10.26%, against the ±10% that both pumps must hold from 0.5 to 1.3 V. The worst copy is the coarse pump's up current at code 00, which is 32.03 uA at 0.5 V against 29.05 uA at 0.9 V. Code 01 gives 9.69%, and the fine pump and the coarse down current stay within 5.5% at every code.

The same current rises toward the bottom of the window at every corner run so far:

| Run | 0.5 V | 0.9 V | 1.3 V | Deviation |
|---|---|---|---|---|
| tt | 38.09 uA | 36.53 uA | 35.52 uA | 4.28% |
| ss | 31.64 uA | 29.10 uA | 28.30 uA | 8.73% |
| ff | 46.81 uA | 46.53 uA | 44.90 uA | 3.51% |
| ss at -40 °C | 32.03 uA | 29.05 uA | 28.73 uA | 10.26% |

## Cause

Not analysed yet. The up sources of cp_coarse (pfet, l=2) see 0.4 V more drain-source voltage at 0.5 V than at mid-rail, and the rise grows at the slow corner, which points at their output resistance or at the steering follower that holds the idle sources' drain near vctrl.

## Fix

None yet. The pump circuit is unchanged, and the case stays open until cp_coarse is revised and the pump deck is rerun at this crossing.

## Run

`signoff sim signoff/sukvane.toml pump --corner ss --at temp=-40` on the schematic, with the tt, ss and ff runs of the same deck for the table.
