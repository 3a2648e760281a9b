# Tuning bench stopped on a singular matrix

## Seen

The vco bench in sign-off failed at tt because ngspice printed "singular matrix: check node xbias.rref2" during dynamic gmin stepping, although true gmin stepping then converged. The converged point had pcp at 0 V, with bias_gen drawing about 5.8 mA. At ss, skipping gmin stepping sent the transient operating point into a slow pseudo-transient that did not finish within ten minutes.

## Cause

The pump reference loop inside bias_gen has a second solution, and its resistor chain is floating while the reference pfet is off during gmin stepping.

## Fix

The bench shunts every node by 1 Tohm (rshunt) and gives .nodeset values for pcp and ncp at 0.36 VDD. The operating point then converges without a warning at every corner, with the pump reference at its normal level at tt and ff. At ss it still settles with pcp at VDD, which the bias_gen design must remove. The oscillator uses only nbias, which is the same in both solutions.

## Run

signoff sim of the vco bench at tt, before and after the change.
