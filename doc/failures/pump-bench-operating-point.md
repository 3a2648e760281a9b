# Pump bench read zero current after gmin stepping

## Seen

With one bias_gen feeding twelve coarse pump copies held by .ic, every coarse current read within 2 uA of zero. The operating point had pcp at 1.8 V, ncp at 0.04 V and the reference resistor's top node at 2.85 V, and ngspice reported no error because dynamic gmin stepping had completed. Earlier, with a bias_gen for each copy, the same operating point ended in a singular matrix at a reference resistor node.

## Cause

Gmin stepping on a large deck drives the pump reference's xhigh_po segments to tens of volts. There the kit's voltage coefficient makes their resistance negative, which gives the reference loop a false solution with its pfet off (see pump-short-pulse-ss.md). The transient then starts from that state and the pumps never turn on.

## Fix

The pump and range benches give .nodeset values for nbias, ncp and pcp near their normal levels and raise itl1 to 400, so the operating point converges directly. Both benches print every current, so a reference that is off shows as a current near zero.

## Run

Pump bench at tt, 1.8 V, 27 °C, codes 01 and 11, before and after the .nodeset.
