* Phase spacing and duty cycle at 800 MHz

* Band and vctrl for 800 MHz at this corner
.include phases_point.spice

* Supply, power-down and band bits through kit buffers
vsupply vdd 0 {vdd}
vground vss 0 0
vpdsrc pdsrc 0 0
xpdbuf pdsrc vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* Converters' power-down, released at 0.1 ns
* Held in power-down for the operating point, the clock converter rests low and
* the divider's dynamic nodes are defined. The bias and oscillator keep their
* own power-down low, so that the ring starts from its kick.
vpdconvsrc pdconvsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xpdconvbuf pdconvsrc vss vss vdd vdd pdconv sky130_fd_sc_hd__buf_2
vband0 bandsrc0 0 {phase_bit0*vdd}
xbandbuf0 bandsrc0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
vband1 bandsrc1 0 {phase_bit1*vdd}
xbandbuf1 bandsrc1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
vband2 bandsrc2 0 {phase_bit2*vdd}
xbandbuf2 bandsrc2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
vband3 bandsrc3 0 {phase_bit3*vdd}
xbandbuf3 bandsrc3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2

* vctrl through 10 kohm, as the filter's R1 and C2 would hold it
vtune tune 0 {phase_vctrl}
xsource tune vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l=1.75

* Oscillator
xbias vdd vss pd nbias pbias ncp pcp bias_gen
xctrl vdd vss pd nbias vctrl vbf vbn vbp vco_ctrl
xring vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 ring_core

* Converters as pll_core places them
xbuf0 vdd vss pdconv nbias p1 n1 ph0 phase_buf
xbuf1 vdd vss pdconv nbias p2 n2 ph1 phase_buf
xbuf2 vdd vss pdconv nbias p3 n3 ph2 phase_buf
xbuf3 vdd vss pdconv nbias p4 n4 ph3 phase_buf
xbuf4 vdd vss pdconv nbias n1 p1 ph4 phase_buf
xbuf5 vdd vss pdconv nbias n2 p2 ph5 phase_buf
xbuf6 vdd vss pdconv nbias n3 p3 ph6 phase_buf
xbuf7 vdd vss pdconv nbias n4 p4 ph7 phase_buf
xbufclk vdd vss pdconv nbias p4 n4 clk phase_buf
xdummy1 vdd vss pdconv nbias p1 n1 dummy1 phase_buf
xdummy2 vdd vss pdconv nbias p2 n2 dummy2 phase_buf
xdummy3 vdd vss pdconv nbias p3 n3 dummy3 phase_buf

* Lane wiring and sampler pin, 90 fF on every phase
xlane0 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane2 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane3 ph3 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane4 ph4 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane5 ph5 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane6 ph6 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane7 ph7 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71

* Divider clock, the divider's input, and dummy outputs at 50 um of wire
xwclk clk vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xdivin vdd vss clk vss vss divclk_load div678
xwdummy1 dummy1 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwdummy2 dummy2 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwdummy3 dummy3 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58

* Start the ring off balance, and the pump reference near its operating point
.ic v(p1)={vdd-0.4} v(n1)={vdd-0.2}
.nodeset v(pcp)={0.36*vdd} v(ncp)={0.36*vdd}
.options method=trap rshunt=1e12
* KLU gave the same eight spacings and duty cycles to the printed digits in samples 1 and 7 at tt
* (clean-clone CI run of commit e5d9c08, schematic) in about 0.8 of the processor time
.options klu
.csparam phase_known={phase_known}

.control
set wr_singlescale
set wr_vecnames
if phase_known < 0.5
  echo "Error: benches/phases_point.spice holds no band for this supply"
  quit
end
tran 5p 12n 0 5p
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4)
.endc
