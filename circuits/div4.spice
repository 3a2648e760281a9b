* Divide by 4
.subckt div4 vdd vss clk out

* Two static kit flops, each loading its own inverted output
* TSPC toggles lost their state after about 15 ns at ff, 1.71 V and 125 C, which a feedback clock
* below 65 MHz outlasts during band search. Static flops hold for any period, and at most 245 MHz
* of feedback is far inside their toggle rate.
* dfxbp_1: the smallest kit flop with both outputs, about 2 fF on clk against 8 fF of the old stage
xfirst clk half_n vss vss vdd vdd half half_n sky130_fd_sc_hd__dfxbp_1
* dfxbp_1: its Q drives the 20 fF route and the logic's synchroniser clock pin in about 0.1 ns
xsecond half out_n vss vss vdd vdd out out_n sky130_fd_sc_hd__dfxbp_1
.ends
