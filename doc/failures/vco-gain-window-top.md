# Kvco/f under 0.22 /V at the top of the window

## Seen

The vco bench prints the least Kvco/f of any 0.1 V sweep step over the whole 0.5 to 1.3 V window (`kvco_over_f_window_min_per_v`). With settled band plates it read 0.227 at tt, 0.203 at ss, 0.237 at ff, 0.199 at ss and -40 °C, and 0.195 at ff, 1.71 V and 125 °C. In each case the least step is the top one, from 1.2 to 1.3 V.

## Cause

The top step sits between 0.20 and 0.23 /V at every corner, supply and temperature, including ff at 1.89 V and 125 °C, where the native follower of vco_ctrl keeps 0.55 V of Vds at 1.3 V. Only at ss and -40 °C does the follower run short of headroom (0.10 V of Vds at 1.3 V). The fall of Kvco/f across the window comes from the tuned share being linear in vctrl while the replica widens the swing as the current grows, as in `vco-gain-spread.md`, and not from the follower.

## Attempts

| Attempt | vco_ctrl change | Result |
|---|---|---|
| 1 | none, settled plates | top step 0.20 to 0.23 /V at every corner and temperature (band 0 and band 7, 1.71 to 1.89 V) |
| 2 | the sum mirror's gates driven from its drain through a native follower (w 20) sunk by 10 uA from nbias, so that the tuned follower's drain sits a native Vgs above the mirror's Vsg | the mirror's input left saturation at ff and 125 °C (0.12 V of Vsd) and the output current rose by 63% |
| 3 | as 2, with the mirror at w 16 and the follower at w 40 | Vds of the tuned follower at 1.3 V rose from 0.10 to 0.20 V at ss and -40 °C, but the top step stayed at 0.21 to 0.23 /V and the drift of band 7 at ff and 1.89 V grew from -13.0% to -14.7% over -40 to 125 °C |
| 4 | a second follower, a regular nfet (w 2, l 1) into 70 kohm of the same mix, beside the native one (commit 19c08ae) | top step 0.234 to 0.255 /V at ff, 1.71 V and 125 °C, 0.249 to 0.263 at ff, 1.89 V and 125 °C, 0.243 to 0.277 at ss and 125 °C, and 0.27 to 0.34 at -40 °C (ff at both supplies and ss). The vco bench at ff read `kvco_over_f_window_min_per_v` 0.280, but `kvco_over_f_per_v` 0.454 in bands 0 and 1, from 0.6 to 0.8 V, because the follower already starts there at ff and -40 °C |
| 5 | as 4, with 140 kohm (commit a38c0f8) | top step 0.230 to 0.238 /V at ff, 1.71 V and 125 °C and 0.230 to 0.240 at ff, 1.89 V and 125 °C; from 0.6 to 0.7 V at ff, 1.89 V and -40 °C 0.371 to 0.418 /V, but 0.441 in band 0 at ff, 1.71 V and -40 °C |

The runs were DC sweeps of vco_ctrl with bias_gen, and tuning sweeps of bands 0 and 7 at 0.5 to 1.3 V, at tt (1.8 and 1.71 V), ss (1.71 V) and ff (1.89 and 1.71 V), each at -40 and 125 °C, on the schematic. vco_ctrl was left unchanged.

The figures of attempts 4 and 5 come from `scripts/vco_drift.py` (bands 0, 3, 5 and 7 at ff and bands 0, 5 and 7 at ss for attempt 4, bands 0 and 7 for attempt 5, with points at 0.6, 0.7, 1.2 and 1.3 V), on the schematic, apart from the vco bench run named in the table (`signoff sim signoff/sukvane.toml vco --corner ff -j 2`). The regular nfet's body effect holds it off below about 0.75 V, so the bottom of the window is unchanged: the step from 0.5 to 0.6 V still reads 0.43 to 0.46 /V at ss and -40 °C.

## Fix

The tuned share now rises faster than linearly with vctrl (attempt 5). The top step is above 0.22 /V in every case of the drift deck, and the steps low in the window stay under 0.44 /V at ff and 1.89 V. The vco bench was not run on attempt 5 at any corner, so `kvco_over_f_window` stays in `signoff/pending` until it is, and the steps near 0.6 V at ff and -40 °C need that run too. A follower that starts later (a higher knee) would lift the top without the low steps.
