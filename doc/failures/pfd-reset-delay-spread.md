# Reset delay spread wider than its window

## Seen

The reset path of pfd_seq is meant to take 150 to 250 ps from both outputs high to resetb low at every corner. With a nand2_1 and a clkdlybuf4s15_1 it takes 181 ps at tt, 249 ps at ss and 138 ps at ff, so ff falls 12 ps short.

| Reset path | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| nand2_1 alone | 72 | 102 | 54 |
| nand2_1, buf_1 | 126 | 173 | 94 |
| nand2_1, clkdlybuf4s15_1 | 181 | 249 | 138 |
| nand2_1, dlygate4sd1_1 | 205 | 294 | 151 |
| nand2_1, inv_2, xhigh_po 2 um, MIM 1.5 um square, inv_1 | 248 | 350 | 176 |

## Cause

Every kit gate slows by about 1.8 times from ff (1.89 V, -40 °C) to ss (1.71 V, 125 °C), and the window allows 1.67. An xhigh_po and MIM delay does no better, because the xhigh_po resistor itself rises 35% from ff to ss and the gates that drive and sense it still set much of the delay.

## Fix

None yet. The clkdlybuf4s15_1 path is kept because it keeps ss inside the window, and ff is 8% short. Note that the flops add their own reset-to-output delay, so the shortest upc and dnc pulse at zero offset is 255 ps even at ff, which is what the coarse pump sees.

## Run

A deck of pfd_seq with each reset path in turn, both inputs from kit buffers at 100 MHz with zero offset, at tt, ss and ff.
