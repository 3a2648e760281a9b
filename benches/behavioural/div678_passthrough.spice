* Behavioural divider after a divided ring
.subckt div678 vdd vss clk sel0 sel1 out

* Turn the clock that ring_core_fitted has already divided by 8 into the output
* driver's input, falling as the clock rises
* The select pins are ignored, so only a divide ratio of 8 is modelled. The slope
* of about 100 ps stands in for the evaluate stage of the third flop.
bdrive s3 vss v = v(vdd, vss)*0.5*(1 - tanh(8*(v(clk, vss) - 0.5*v(vdd, vss))/v(vdd, vss)))

* Output driver and the flop gates on the output, as drawn in div678
* The detectors then see the transistor divider's output edge, which sets where
* their pulses start.
xq3p out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3n out s3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1pq vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3p3 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1nq vss out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3n3 vss out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends div678
