* Phase buffers on their lane loads at 800 MHz

* Band and vctrl for 800 MHz at this corner
.include phases_point.spice

* Supplies of the ring and bias, the twelve phase buffers and the samplers
* The buffers' own source gives their current apart from the ring's.
vsupply vdd 0 {vdd}
vbufsupply vddbuf 0 {vdd}
vsamplersupply vddsampler 0 {vdd}
vground vss 0 0

* Power-down and band bits through kit buffers
vpdsrc pdsrc 0 0
xpdbuf pdsrc vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* Buffers' power-down, released at 0.1 ns
* The clock buffer then starts low and the divider's dynamic nodes are defined, as in the
* phases bench.
vpdconvsrc pdconvsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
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

* Phase buffers as pll_core places them, on their own supply
xbuf0 vddbuf vss pdconv nbias p1 n1 ph0 phase_buf
xbuf1 vddbuf vss pdconv nbias p2 n2 ph1 phase_buf
xbuf2 vddbuf vss pdconv nbias p3 n3 ph2 phase_buf
xbuf3 vddbuf vss pdconv nbias p4 n4 ph3 phase_buf
xbuf4 vddbuf vss pdconv nbias n1 p1 ph4 phase_buf
xbuf5 vddbuf vss pdconv nbias n2 p2 ph5 phase_buf
xbuf6 vddbuf vss pdconv nbias n3 p3 ph6 phase_buf
xbuf7 vddbuf vss pdconv nbias n4 p4 ph7 phase_buf
xbufclk vddbuf vss pdconv nbias p4 n4 clk phase_buf
xdummy1 vddbuf vss pdconv nbias p1 n1 dummy1 phase_buf
xdummy2 vddbuf vss pdconv nbias p2 n2 dummy2 phase_buf
xdummy3 vddbuf vss pdconv nbias p3 n3 dummy3 phase_buf

* Lane wiring, the specification's 80 fF, in four pi sections
* Each lane is 360 um of minimum-width (0.3 um) met3 over field. The kit's typical met3
* coefficients (12.6 aF/um2 of area and 108 aF/um of fringe on each edge) give 0.22 fF/um,
* so 360 um carries the 80 fF, and its sheet resistance gives 15.05 ohm a 90 um section,
* 60 ohm end to end at tt. A pi ladder has the line's own Elmore delay, RC/2 or 2.4 ps.
* The wiring capacitance is drawn as MIM capacitors of 10 fF at the ends and 20 fF inside,
* which follow the corner's capacitance: 2.086 and 3.012 um squares give exactly that at tt
* with the model's 0.15 um edge term.
* The resistors' w and l are in um, because the kit sets scale to 1e-6; with a u suffix
* each section read -0.17 mohm.
xcap0a ph0 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire0a ph0 lane0a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap0b lane0a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire0b lane0a lane0b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap0c lane0b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire0c lane0b lane0c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap0d lane0c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire0d lane0c pin0 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap0e pin0 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcap1a ph1 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire1a ph1 lane1a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap1b lane1a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire1b lane1a lane1b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap1c lane1b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire1c lane1b lane1c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap1d lane1c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire1d lane1c pin1 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap1e pin1 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcap2a ph2 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire2a ph2 lane2a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap2b lane2a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire2b lane2a lane2b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap2c lane2b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire2c lane2b lane2c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap2d lane2c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire2d lane2c pin2 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap2e pin2 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcap3a ph3 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire3a ph3 lane3a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap3b lane3a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire3b lane3a lane3b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap3c lane3b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire3c lane3b lane3c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap3d lane3c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire3d lane3c pin3 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap3e pin3 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcap4a ph4 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire4a ph4 lane4a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap4b lane4a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire4b lane4a lane4b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap4c lane4b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire4c lane4b lane4c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap4d lane4c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire4d lane4c pin4 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap4e pin4 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcap5a ph5 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire5a ph5 lane5a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap5b lane5a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire5b lane5a lane5b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap5c lane5b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire5c lane5b lane5c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap5d lane5c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire5d lane5c pin5 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap5e pin5 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcap6a ph6 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire6a ph6 lane6a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap6b lane6a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire6b lane6a lane6b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap6c lane6b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire6c lane6b lane6c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap6d lane6c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire6d lane6c pin6 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap6e pin6 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcap7a ph7 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
rwire7a ph7 lane7a sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap7b lane7a vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire7b lane7a lane7b sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap7c lane7b vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire7c lane7b lane7c sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap7d lane7c vss sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
rwire7d lane7c pin7 sky130_fd_pr__res_generic_m3 w=0.3 l=90
xcap7e pin7 vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086

* Samplers at the far ends, on their own supply
* The input is 20 mV at 1.2 V, where the pair is in saturation with the tail on, and its sign
* alternates from lane to lane so that both sides of the latch switch.
.include lane_sampler.spice
vdatap datap 0 1.21
vdatan datan 0 1.19
xsampler0 vddsampler vss pin0 datap datan q0 qb0 lane_sampler
xsampler1 vddsampler vss pin1 datan datap q1 qb1 lane_sampler
xsampler2 vddsampler vss pin2 datap datan q2 qb2 lane_sampler
xsampler3 vddsampler vss pin3 datan datap q3 qb3 lane_sampler
xsampler4 vddsampler vss pin4 datap datan q4 qb4 lane_sampler
xsampler5 vddsampler vss pin5 datan datap q5 qb5 lane_sampler
xsampler6 vddsampler vss pin6 datap datan q6 qb6 lane_sampler
xsampler7 vddsampler vss pin7 datan datap q7 qb7 lane_sampler

* Divider clock, the divider's input, and dummy outputs at 50 um of wire, as in the phases bench
xwclk clk vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xdivin vdd vss clk vss vss divclk_load div678
xwdummy1 dummy1 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwdummy2 dummy2 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwdummy3 dummy3 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58

* Start the ring off balance, and the pump reference near its operating point
.ic v(p1)={vdd-0.4} v(n1)={vdd-0.2}
.nodeset v(pcp)={0.36*vdd} v(ncp)={0.36*vdd}
.options method=trap rshunt=1e12
.options klu
.csparam phase_known={phase_known}

* Run 16 ns, and read the figures after 9 ns
* The buffers' AC-coupled inputs settle with a time constant of about 1 ns after the ring
* starts. From 9 ns the duty cycles lie within 0.03% and the spacing error within 0.1 ps of
* those read from 16 to 24 ns of a 24 ns run at tt, which took 119 s of analysis. Read from
* 5 ns to 12 ns, the highest duty cycle came out 0.62% higher and the spacing error 1.7 ps.
.control
set wr_singlescale
set wr_vecnames
if phase_known < 0.5
  echo "Error: benches/phases_point.spice holds no band for this supply"
  quit
end
tran 5p 16n 0 5p
rusage time
wrdata lane.txt v(pin0) v(pin1) v(pin2) v(pin3) v(pin4) v(pin5) v(pin6) v(pin7) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) i(vbufsupply)
.endc
