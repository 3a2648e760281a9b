# Range time-constant deck at ff

## Seen

In the clean-clone CI run of commit e227813 the model bench failed at ff. The range time-constant deck that the model and loop benches write (`range_deck` in `sukvane/benches/model.py`) printed `Error: 1.82503e+244, 2 out of range for ^` in line `b.xbias.xrref6.x0.brbody` during its operating point, and the bench stops on any ngspice error. The same deck ran without an error at every corner in the CI run of commit e5d9c08.

## Cause

The operating point failed its dynamic gmin stepping with a singular matrix at `xbias.xrref5.x0.t2`, in bias_gen's reference resistor chain, and the true gmin stepping that followed drove the kit's xhigh_po body model out of range. The deck's only change between the two runs is bias_gen's new start-up through a native device, which moves the solver's path to the operating point. The tuning decks already shunt every node by 1 TΩ for the same kind of singular matrix in bias_gen.

## Fix

The range time-constant deck gets `.options rshunt=1e12`. The failing deck of that run, rerun with the shunt, solved its operating point by dynamic gmin stepping alone and gave a time constant of 119.37 ns, against 119.4 ns at ff in the CI run of commit e5d9c08 (schematic).
