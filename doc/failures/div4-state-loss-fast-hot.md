# div4 loses its state at fast and hot

## Seen

At the fast and hot crossing with the low supply (ff, 1.71 V, 125 °C, low R and C), the div deck stopped at its first clock, 400 MHz, at every ratio. div678 counted right, but div4 did not. The deck counted the edges after start-up, and the fb4 high times come from its written waveforms.

| Ratio | fb period (ns) | Clocks | fb rises | fb4 rises | fb4 high (ns) |
|---|---|---|---|---|---|
| 6 | 15.0 | 73 | 13 | 5 | 14.4 to 30.1 |
| 7 | 17.5 | 85 | 13 | 7 | 15.0 to 15.3 |
| 8 | 20.0 | 97 | 13 | 7 | 15.1 to 15.5 |

At ratios 7 and 8, fb4 rises 0.2 ns after every second fb rise and falls about 15.3 ns later, at no edge of fb, so it runs at half of fb instead of a quarter. At ratio 6, where c2 stays high for 15.0 ns, about as long as the state lasts, fb4 holds for the right 30 ns and falls after 14.4 to 14.8 ns in turn. The post script then fails with "the sweep at ratio 6 stops at 400 MHz", so this crossing has no highest working clock. The same deck counts right at every ratio up to 1728.0 MHz at ss, 125 °C with low R and C, and up to 2612.7 MHz at ff, -40 °C with high R and C.

## Cause

Not confirmed, because the deck writes only clk, fb and fb4 and no inner node of div4 was probed. A state that ends after a fixed time and at no clock edge points at a dynamic node of the second TSPC toggle that leaks through its off transistors on the fast process at 125 °C. The likeliest node is y2, which is precharged high while c2 is low and held only by its charge while c2 is high, with x2 low. Its nfet stack leaks it low, which turns s2 high and fb4 low. c2 stays high for one fb period, so the stage holds its state only while fb is faster than about 65 MHz at this crossing.

In lock, fb runs at 100 MHz and c2 stays high for 10 ns. Band search, though, counts fb4 with the divider at 8, where c2 stays high for more than 15.3 ns below about 523 MHz. The lowest band reaches 500.7 MHz at this crossing (vco bench on the schematic, oscillator of commit 2ed1ce9), so a count of that band near VDD/3 can come out wrong.

## Fix

Both TSPC toggles were replaced by static kit flops (sky130_fd_sc_hd__dfxbp_1, each loading its own inverted output), which hold their state for any feedback period. Each flop's clock pin is about 2 fF, so the feedback net carries about 6 fF less than with the TSPC stage. With the new div4, `signoff sim signoff/sukvane.toml div` gave a highest working clock of 2406.6 MHz at this crossing (3225.1 MHz at ratios 7 and 8), and 2182.9, 1710.3 and 2653.3 MHz at tt, ss and ff, the same figures as the TSPC divider gave there.

## Run

`signoff sim signoff/sukvane.toml div --corner ff --at temp=125 --at vdd=1.71 -j 1` on commit 3e3e5b0, on the schematic, with the runs at the passive crossings from a temporary configuration for the comparison.

The fixed divider ran with `signoff sim signoff/sukvane.toml div --corner C` at tt, ss and ff, and with `--corner ff --at temp=125 --at vdd=1.71`, on the schematic of the commit that replaced it.
