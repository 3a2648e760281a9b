* Phase converter edges and duty cycle at 800 MHz

* Supply, power-down and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vpdsrc pdsrc 0 0
xpdbuf pdsrc vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbias vdd vss pd nbias pbias ncp pcp bias_gen

* Ring node swing from VDD-0.9 to VDD-0.07 V, near 4 V/ns differential at the crossing,
* through 1.1 kohm, about a symmetric load's output resistance
vinp sourcep 0 sin({vdd-0.485} 0.415 800meg 0 0 0)
vinn sourcen 0 sin({vdd-0.485} 0.415 800meg 0 0 180)
xsourcep sourcep inp vss sky130_fd_pr__res_xhigh_po_1p41 l=0.71
xsourcen sourcen inn vss sky130_fd_pr__res_xhigh_po_1p41 l=0.71

* Converter on its lane wiring and sampler pin
xdut vdd vss pd nbias inp inn out phase_buf
xlane out vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71

* The converter on the complementary phase of the same ring stage
xother vdd vss pd nbias inn inp other phase_buf
xlaneother other vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71

* Ring wiring on each input, 40 um
xwirep inp vss sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41
xwiren inn vss sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41

.options method=trap rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
tran 2p 9n 0 2p
wrdata converter.txt v(inp) v(inn) v(out)
.endc
