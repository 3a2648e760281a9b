# Tuning decks aborted on a half-written .spiceinit

## Seen

In the clean-clone CI of commit 566331c the vco bench at ss stopped on `hold-40_1.71v_band5`, whose log reads "No compatibility mode selected", then "Fatal: Pclm = -0.00102272 is not positive" for a pfet of bias_gen and "tran simulation(s) aborted". The same deck ran cleanly when started by hand. A `signoff sim` of the vco bench at ss and 125 °C with 1.71 V had stopped the same way on `vco_band0` earlier.

## Cause

`spice.run` wrote the folder's `.spiceinit` before every run, and the bench's sweeps run up to three bands side by side in one folder. Writing a file truncates it first, so an ngspice that started at that moment read an empty `.spiceinit`, ran without `ngbehavior=hsa`, and misread the kit's model expressions. Stepped sweeps made the runs shorter, so they start far more often and the race showed.

## Fix

`spice.run` writes the start-up lines to a file of the run's own name and moves it over `.spiceinit` in one step, so every ngspice reads a whole file. `tests/test_spice.py` checks that each run finds the complete lines and that no temporary file is left.
