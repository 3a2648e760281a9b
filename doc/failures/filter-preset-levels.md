# Loop filter preset levels low by 3%

## Seen

The first loop filter held vctrl at 0.599, 0.885 and 1.166 V for psel 00, 01 and 10 at tt, against 0.6, 0.9 and 1.2 V. The 2/3 level was 2.9% low.

## Cause

The ladder segments are 20 kOhm, and the ladder's enable pfet and the pfet that shorts an upper segment were w=4, about 500 Ohm each. Both sit in the upper half of the ladder, so they pulled every level down.

## Fix

The enable pfet and the upper shorting pfet are w=16 and the lower shorting nfet w=8. The levels are then 0.3332, 0.4958 and 0.6617 of vdd at tt, 0.3329, 0.4894 and 0.6595 at ss and 0.3330, 0.4984 and 0.6622 at ff.

## Run

Transient of four loop_filter copies, one for each psel code, with preset held for 3 us, at tt, ss and ff.
