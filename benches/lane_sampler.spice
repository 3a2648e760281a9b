* Lane sampler

* StrongARM sampler with a NAND set-reset latch, as a receiver lane clocks it from one phase.
* The clock pin is the tail and the four reset devices; it draws 8.9 fC a rising edge at tt,
* about 5 fF at the full swing (lane deck at tt, ph0's sampler).
.subckt lane_sampler vdd vss clk inp inn q qb

* input pair, w 2: resolves the deck's 20 mV input 90 ps after the clock's mid-rail crossing at tt
Xinp x1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinn x2 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocked tail, as wide as each input device
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch, w 1: half the input pair keeps the output nodes light
Xln outn outp x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn outp outn x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, w 0.5: outn is back at 90% of VDD 194 ps after the clock falls at tt, inside
* the 625 ps low half
Xrstoutn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstoutp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstx1 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstx2 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch of the decision, on the active-low outputs
Xsetq outn qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xsetqb outp q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

.ends lane_sampler
