* Loop filter

.subckt loop_filter vdd vss vctrl preset psel0 psel1

* Filter
* R1 is one segment of the pump reference resistor, about 15 kOhm.
xr1 vctrl zero vss sky130_fd_pr__res_xhigh_po_0p69 l=4.8
* 2.03 fF/um2: C1 25 pF, C2 1 pF
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=111 l=111
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Control inverters
xpreset_inv preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
xpsel1_inv psel1 vss vss vdd vdd psel1b sky130_fd_sc_hd__inv_1
xlow_nor psel0 psel1 vss vss vdd vdd low sky130_fd_sc_hd__nor2_1

* Ladder, powered only under preset
* The switches stay under 2% of a segment, which keeps every level within 1% of its ratio.
* Each side is two 20 kOhm segments. Shorting one upper segment gives 2/3 and
* one lower segment 1/3, and neither gives 1/2.
xladder_en top presetb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xladder1 top upper vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xladder2 upper tap vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xladder3 tap lower vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xladder4 lower vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xhigh_short top psel1b upper vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlow_short lower low vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Preset switch on the C1 node, which holds vctrl through R1
xpreset_n tap preset zero vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreset_p tap presetb zero vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends loop_filter
