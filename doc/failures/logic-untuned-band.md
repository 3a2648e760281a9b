# Logic cases on sets with only the tuned bands

The first logic bench on the sixteen-band parameter sets of the model bench (`signoff sim signoff/sukvane.toml logic -j 2`, commit 51b926f) failed six of its 20 cases. Every lock case at tt and ss stopped in its first cycle with `band 0 was not tuned`, because `pll_ctrl` drives band 0 from reset until its search starts and the tt and ss sets carry no band 0. The ff set holds band 0, so its lock cases and every case on the synthetic sixteen-band set passed.

The ring is not counted before the search, so the testbench now steps the model in the nearest tuned band while the status register shows OFF or SETTLE, and lets the model stop the case on an untuned band in any other state. The rerun (commit eba9174) passed all 20 cases with no unknown output after reset.

The reference search of the testbench also shows that at ss and N = 6 a third of the ways in which every window may count one edge more or fewer reach band 10, which the ss set does not carry. The tuned count of band 12 at half of VDD there is 95.57 edges against 96, so the logic's count of it stays at 95 or 96 and keeps band 12. Such searches are left out of the reference, and from commit 54c5a6a the model bench also tunes every band that the model's own search reaches with one count moved by one.
