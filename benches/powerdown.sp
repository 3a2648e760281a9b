* Core supply current in power-down

* Core supply, apart from the kit buffers and loads
vcore vdd 0 {vdd}
vbuffers vddbuf 0 {vdd}
vground vss 0 0

* Power-down asserted, reference still, codes at band 12, divide by 8, pump code 01
vpdsrc pdsrc 0 {vdd}
xpdbuf pdsrc vss vss vddbuf vddbuf pd sky130_fd_sc_hd__buf_2
vrefsrc refsrc 0 0
xrefbuf refsrc vss vss vddbuf vddbuf ref sky130_fd_sc_hd__buf_2
vband0src band0src 0 0
xband0buf band0src vss vss vddbuf vddbuf band0 sky130_fd_sc_hd__buf_1
vband1src band1src 0 0
xband1buf band1src vss vss vddbuf vddbuf band1 sky130_fd_sc_hd__buf_1
vband2src band2src 0 {vdd}
xband2buf band2src vss vss vddbuf vddbuf band2 sky130_fd_sc_hd__buf_1
vband3src band3src 0 {vdd}
xband3buf band3src vss vss vddbuf vddbuf band3 sky130_fd_sc_hd__buf_1
vsel0src sel0src 0 0
xsel0buf sel0src vss vss vddbuf vddbuf sel0 sky130_fd_sc_hd__buf_1
vsel1src sel1src 0 {vdd}
xsel1buf sel1src vss vss vddbuf vddbuf sel1 sky130_fd_sc_hd__buf_1
vcode0src code0src 0 {vdd}
xcode0buf code0src vss vss vddbuf vddbuf code0 sky130_fd_sc_hd__buf_1
vcode1src code1src 0 0
xcode1buf code1src vss vss vddbuf vddbuf code1 sky130_fd_sc_hd__buf_1
vencsrc encsrc 0 0
xencbuf encsrc vss vss vddbuf vddbuf en_c sky130_fd_sc_hd__buf_1
venfsrc enfsrc 0 0
xenfbuf enfsrc vss vss vddbuf vddbuf en_f sky130_fd_sc_hd__buf_1
vpresetsrc presetsrc 0 0
xpresetbuf presetsrc vss vss vddbuf vddbuf preset sky130_fd_sc_hd__buf_1
vacq4src acq4src 0 0
xacq4buf acq4src vss vss vddbuf vddbuf acq4 sky130_fd_sc_hd__buf_1
vpsel0src psel0src 0 {vdd}
xpsel0buf psel0src vss vss vddbuf vddbuf psel0 sky130_fd_sc_hd__buf_1
vpsel1src psel1src 0 0
xpsel1buf psel1src vss vss vddbuf vddbuf psel1 sky130_fd_sc_hd__buf_1

* vctrl held at the top of the window through 10 kohm, as the filter would hold it
vtune tune 0 1.3
xsource tune vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l=1.75

* Core
.include ../circuits/pll_core.spice
xpll vdd vss pd ref band0 band1 band2 band3 sel0 sel1 code0 code1 en_c en_f preset psel0 psel1 acq4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb4 lc vctrl pll_core

* Sampler clock pins and logic inputs as loads
xload0 ph0 vss vss vddbuf vddbuf load0 sky130_fd_sc_hd__inv_1
xload1 ph1 vss vss vddbuf vddbuf load1 sky130_fd_sc_hd__inv_1
xload2 ph2 vss vss vddbuf vddbuf load2 sky130_fd_sc_hd__inv_1
xload3 ph3 vss vss vddbuf vddbuf load3 sky130_fd_sc_hd__inv_1
xload4 ph4 vss vss vddbuf vddbuf load4 sky130_fd_sc_hd__inv_1
xload5 ph5 vss vss vddbuf vddbuf load5 sky130_fd_sc_hd__inv_1
xload6 ph6 vss vss vddbuf vddbuf load6 sky130_fd_sc_hd__inv_1
xload7 ph7 vss vss vddbuf vddbuf load7 sky130_fd_sc_hd__inv_1
xloadfb4 fb4 vss vss vddbuf vddbuf loadfb4 sky130_fd_sc_hd__inv_1
xloadlc lc vss vss vddbuf vddbuf loadlc sky130_fd_sc_hd__inv_1

.nodeset v(xpll.pcp)={0.36*vdd} v(xpll.ncp)={0.36*vdd}
.options method=trap rshunt=1e12

* Hold for 5 ns from the operating point, so that a node left floating shows as drift
.control
set wr_singlescale
set wr_vecnames
tran 10p 5n 0 10p
wrdata powerdown.txt i(vcore) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xpll.clk)
.endc
