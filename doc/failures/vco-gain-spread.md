# Kvco/f outside 0.22 to 0.44 /V at the crossings

## Seen

With the swing-referenced control current, every band's Kvco/f between VDD/3 and 2VDD/3 lies inside 0.22 to 0.44 /V at tt, ss and ff, but not at the two crossings of process and temperature. The table gives the extreme sweep steps of each case (worst band).

| Case | Kvco/f at VDD/3 (1/V) | Kvco/f at 2VDD/3 (1/V) |
|---|---|---|
| tt, 1.8 V, 27 °C | 0.369 | 0.245 |
| ss, 1.71 V, 125 °C | 0.379 | 0.225 |
| ff, 1.89 V, -40 °C | 0.375 | 0.237 |
| ss, 1.71 V, -40 °C | 0.457 | 0.239 |
| ff, 1.71 V, 125 °C | 0.348 | 0.213 |

## Cause

The tuned share is linear in vctrl, (vctrl - Vgs)/R, and the ring's frequency rises only as about the 0.5 power of its tail current, because the replica raises the swing with the current. Kvco/f therefore falls about 1.5 times from VDD/3 to 2VDD/3 at every corner, which leaves little room for the corners to move it. At ss and -40 °C the native follower's higher Vgs leaves the least current at the bottom of the window, so Kvco/f is highest there. At 1.71 V the native follower's Vds shrinks near 2VDD/3, which lowers the top.

## Fix

Not fixed. A tuned share that rises faster than linearly with vctrl, or a ring whose frequency follows its current more closely (wider loads, so the swing moves less), would flatten Kvco/f across the window. Moving the fixed share up by 4% brings ss at -40 °C inside and ff at 1.71 V and 125 °C further outside, since the ratio of the two extremes (2.15) is over the 2:1 of the range.

The second, regular-nfet follower of commits 19c08ae and a38c0f8 (`vco-gain-window-top.md`, attempt 4) raises the top of the window only. In the drift deck at ss and -40 °C (70 kohm) the step from 0.5 to 0.6 V still reads 0.429 to 0.463 /V, so the high end of this spread is unchanged, while the low end at 2VDD/3 rises with the steps near 1.1 to 1.3 V.

## Run

The vco bench at tt, ss and ff, at ss with --at temp=-40, and at ff with --at temp=125 --at vdd=1.71.
