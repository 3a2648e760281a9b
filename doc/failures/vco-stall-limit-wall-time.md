# Tuning decks stopped by a wall-time limit on a full machine

## Seen

In the clean-clone CI run of commit 5311356, every vco bench failed with `SpiceTimeout` after its tuning decks ran past 420 s, first with the 0.2 V kick and again with the 0.3 V kick. The model benches' tuning decks timed out once each too. The loop, step, logic and make-loop runs of the same CI finished normally.

## Cause

A deck counted as stalled after 60 s plus 40 s a point of wall time. In that run every bench started at once, and the sweeps inside a bench run at a lower priority so that the long loop runs keep their cores. While eight loop and step runs held the eight cores, a nine-point deck of the sweeps got only a small share of a core, and its wall time passed the limit long before its processor time did.

## Fix

The limit is now on the deck's processor time, set with `prlimit --cpu` around ngspice (`sukvane/spice.py`). A deck that truly stalls in its operating point still spins and is stopped, and a deck that only waits for a core is not. `tests/test_run_all.py` checks both with a spinning process and a quick one.
