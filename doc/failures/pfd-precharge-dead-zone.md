# Precharge detector dead zone of 148 ps

## Seen

The first pfd_pre, with every device at w=1 l=0.15, gave no UP or DN pulse for offsets within ±40 ps. Through the fine pump the net charge stayed at the bleed level over that range, and the dead-zone measurement read 148 ps at tt, against the 60 ps that the loop allows.

## Cause

On near-simultaneous edges the precharge node (pcu) discharged as fast as the evaluate node (xu) did. xu was pulled back up before it crossed the restoring inverter's threshold, so no pulse left the detector until one input led by about 40 ps. This is the precharge detector's own dead zone, which the reference paper also reports (A Study on the Optimum Design of Charge Pump PLL with Dual Phase Frequency Detectors, section 2.3).

## Fix

The precharge discharge stacks were made weak (two nfets of w=0.42 l=0.5 in series), so pcu falls only after xu has switched. Both outputs now give a full pulse at zero offset (147 ps at tt, 85 ps at ff, 248 ps at ss, with the final output stage), and the dead zone reads 4 ps at tt and zero at ff.

## Run

The pfd bench with a shortened offset list, tt, 1.8 V, 27 °C, before and after the change.
