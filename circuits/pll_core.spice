* Clock generator core
.subckt pll_core vdd vss pd ref band0 band1 band2 band3 sel0 sel1 code0 code1 en_c en_f
+ preset psel0 psel1 acq4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb4 lc vctrl

* Bias
xbias vdd vss pd nbias pbias ncp pcp bias_gen

* Phase detectors
* acq4 high feeds the sequential detector the reference and feedback divided by 4,
* which widens its range to four reference periods. Both inputs pass through one
* kit mux each in either mode, so their paths match.
xmuxref ref ref4 acq4 vss vss vdd vdd ref_seq sky130_fd_sc_hd__mux2_1
xmuxfb fb fb4 acq4 vss vss vdd vdd fb_seq sky130_fd_sc_hd__mux2_1
xpfdseq vdd vss ref_seq fb_seq upc dnc pfd_seq
xpfdpre vdd vss ref fb upf upfb dnf dnfb pfd_pre

* Range detector
xrange vdd vss nbias preset acq4 upc dnc lc lcb range_det

* Pumps and filter
xcpcoarse vdd vss ncp pcp code0 code1 upc dnc lcb en_c vctrl cp_coarse
xcpfine vdd vss ncp pcp code0 code1 upf upfb dnf dnfb lc lcb en_f vctrl cp_fine
xfilter vdd vss vctrl preset psel0 psel1 loop_filter

* Oscillator
xctrl vdd vss pd nbias vctrl vbf vbn vbp vco_ctrl
xring vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 ring_core

* Phase outputs
xbuf0 vdd vss pd nbias p1 n1 ph0 phase_buf
xbuf1 vdd vss pd nbias p2 n2 ph1 phase_buf
xbuf2 vdd vss pd nbias p3 n3 ph2 phase_buf
xbuf3 vdd vss pd nbias p4 n4 ph3 phase_buf
xbuf4 vdd vss pd nbias n1 p1 ph4 phase_buf
xbuf5 vdd vss pd nbias n2 p2 ph5 phase_buf
xbuf6 vdd vss pd nbias n3 p3 ph6 phase_buf
xbuf7 vdd vss pd nbias n4 p4 ph7 phase_buf

* Divider clock and dummies
* The dummies give stages 1 to 3 the third converter that the divider clock
* puts on stage 4, and their outputs carry the divider clock's load.
xbufclk vdd vss pd nbias p4 n4 clk phase_buf
xdummy1 vdd vss pd nbias p1 n1 dummy1 phase_buf
xdummy2 vdd vss pd nbias p2 n2 dummy2 phase_buf
xdummy3 vdd vss pd nbias p3 n3 dummy3 phase_buf

* Dividers
xdiv678 vdd vss clk sel0 sel1 fb div678
xdiv4 vdd vss fb fb4 div4
xdiv4ref vdd vss ref ref4 div4
* ref4 carries fb4's route to the logic and the logic's synchroniser pin, so both
* divided edges see one load
xref4_pin ref4 vss vss vdd vdd ref4_pin sky130_fd_sc_hd__inv_1

* Lane wiring
* 80 fF of lane plus 10 fF of local wire on every phase output
xlane0 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane2 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane3 ph3 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane4 ph4 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane5 ph5 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane6 ph6 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71
xlane7 ph7 vss sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71

* Wire loads at 0.1 fF/um of estimated route
* divider clock, 50 um
xwclk clk vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
* dummy outputs, 50 um each, standing in for the divider clock route and pin
xwdummy1 dummy1 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwdummy2 dummy2 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwdummy3 dummy3 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
* feedback to the mux, the precharge detector and div4, 200 um
xwfb fb vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* fb4 to the logic, 200 um, and its match on ref4
xwfb4 fb4 vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xwref4 ref4 vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* fb4 and ref4 to their muxes, 50 um each
xwfb4mux fb4 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwref4mux ref4 vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
* mux outputs to the sequential detector, 30 um each
xwrefseq ref_seq vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xwfbseq fb_seq vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
* reference to the mux, the precharge detector and its divider, 150 um
xwref ref vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
* coarse pulses to the pump and the range detector, 100 um
xwupc upc vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwdnc dnc vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* fine pulses to the fine pump, 60 um
xwupf upf vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
xwupfb upfb vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
xwdnf dnf vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
xwdnfb dnfb vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
* lc to the fine pump and the logic, 150 um, lcb to both pumps, 100 um
xwlc lc vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xwlcb lcb vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* vctrl between pumps, filter and oscillator control, 150 um
xwvctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
* oscillator bias to the ring, 100 um
xwvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwvbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwvbf vbf vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* nbias to the range detector, oscillator control and twelve converters, 400 um
xwnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
* pbias stub, 20 um
xwpbias pbias vss sky130_fd_pr__cap_mim_m3_1 w=1.00 l=1.00
* pump reference to both pumps, 150 um
xwncp ncp vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xwpcp pcp vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
* band code to the ring, 100 um
xwband0 band0 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwband1 band1 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwband2 band2 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwband3 band3 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* divide ratio to div678, 100 um
xwsel0 sel0 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwsel1 sel1 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* pump code to both pumps, 150 um
xwcode0 code0 vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xwcode1 code1 vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
* pump enables, 100 um each
xwenc en_c vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwenf en_f vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* preset to the range detector and filter, 150 um
xwpreset preset vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
* preset level to the filter, 100 um
xwpsel0 psel0 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwpsel1 psel1 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* divided mode to both muxes and the range detector, 150 um
xwacq4 acq4 vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
* power-down to the bias and oscillator control, 150 um
xwpd pd vss sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74

.ends pll_core
