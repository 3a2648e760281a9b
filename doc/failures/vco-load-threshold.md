# Ring too slow with regular pfet loads

## Seen

The first ring used regular pfet symmetric loads (w=6 l=0.3). The replica amplifier set vbp near 0.6 V, so the ring swung about 1.2 V, and the top band reached only 417 to 705 MHz over the tuning window at tt. The bottom band ran at 176 to 310 MHz.

## Cause

The regular pfet has a threshold of 0.88 V at L 0.3 (0.62 V at L 0.15), so a symmetric load needs a large source-gate voltage, and with it a large swing, before it carries the tail current. A large swing at a fixed current slows every stage.

## Fix

The loads are pfet_01v8_lvt at its minimum length of 0.35 um (threshold 0.28 V), w=5.7. The swing fell to about 0.75 V and the top band ran at 1146 to 1530 MHz before the band plan was recentred.

## Run

Tuning bench at tt, 1.8 V, 27 °C, bands 0 and 7 at vctrl 0.5, 0.9 and 1.3 V, with a resistor-fed nfet diode standing in for bias_gen.
