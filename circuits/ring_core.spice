* Ring oscillator core

.subckt ring_core vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4

* stage 1
* nfet L 0.3 at Vgs 1.0: 42 uA/um, gm/ID 5.3, so the full tail steers with 4 um
Xin1a n1 n4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin1b p1 p4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Split tail
* The fixed tail takes the swing-referenced share from the filtered vbf, and the tuned tail the
* share above the window's bottom from vbn, so that only the tuned share carries unfiltered bias noise.
* nfet L 0.5 at Vgs 0.85: 10.5 uA/um, about 60% of the current at mid-rail
Xtailf1 t1 vbf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* nfet L 1, the size of the vco_ctrl diode it mirrors; 24 rather than 16 wide, because at 16 the
* tail left saturation at the window's top and Kvco/f fell from 0.222 to 0.208 /V there (band 15, tt, schematic)
Xtailt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
* pfet_01v8_lvt L 0.35 at Vsg 0.87: 25 uA/um, gm/ID 3.3; narrow for a swing near 0.9 V, which lowers the frequency at a given tail current
* w 3.5 with the w 16 tails: w 3 let the gain fall to 0.217 /V at the window's top, and w 4
* lifted it to 0.448 /V near VDD/3 (vco bench at tt, doc/failures/ring-recentre.md)
Xdiode_n1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* The regular pfet has Vth 0.88 V at L 0.3, which would leave 1.2 V of swing, so the loads are lvt.
Xbias_n1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xdiode_p1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xbias_p1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* stage 2
Xin2a n2 p1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin2b p2 n1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailf2 t2 vbf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xtailt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
Xdiode_n2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xbias_n2 n2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xdiode_p2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xbias_p2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* stage 3
Xin3a n3 p2 t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin3b p3 n2 t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailf3 t3 vbf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xtailt3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
Xdiode_n3 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xbias_n3 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xdiode_p3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xbias_p3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* stage 4
Xin4a n4 p3 t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin4b p4 n3 t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailf4 t4 vbf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xtailt4 t4 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
Xdiode_n4 n4 n4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xbias_n4 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xdiode_p4 p4 p4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xbias_p4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* band bit inverters
* fo1 delay 27 ps
* Their low level is voff, not vss, so that an off switch stays in weak inversion and gives its
* floating plate a DC path. The plate then clamps its own trough near vss within about 100 ns of a
* band change, where a switch held at vss left it to charge through its drain junction for microseconds.
Xinvn0 on0 band0 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp0 on0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn1 on1 band1 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp1 on1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn2 on2 band2 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp2 on2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn3 on3 band3 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp3 on3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* band capacitors on p1
* 4.7, 9.5, 18.9 and 37.8 fF with the perimeter (2 fF/um2 and 0.19 fF/um), binary, sized for
* the fast end where the LSB alone steps against the fixed node capacitance. A high band bit
* turns its capacitors off, so band 15 is the fastest. Steps and ranges of every corner:
* doc/failures/vco-search-margin.md and doc/failures/ring-recentre.md
* switches: nfet L 0.15 at Vgs 1.8, 426 uA/um
* Each switch is as wide as its capacitor is large, from the minimum for bit 0, so every bit
* sees the same RC and the same off-drain share. Narrower switches on bits 2 and 3 hid part of
* their capacitors and made the step from band 11 to 12 0.2 of the LSB step on the drawn ring.
Xc0_p1 p1 b0_p1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_p1 b0_p1 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_p1 p1 b1_p1 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_p1 b1_p1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_p1 p1 b2_p1 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_p1 b2_p1 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_p1 p1 b3_p1 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_p1 b3_p1 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* band capacitors on n1
Xc0_n1 n1 b0_n1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_n1 b0_n1 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_n1 n1 b1_n1 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_n1 b1_n1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_n1 n1 b2_n1 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_n1 b2_n1 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_n1 n1 b3_n1 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_n1 b3_n1 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* band capacitors on p2
Xc0_p2 p2 b0_p2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_p2 b0_p2 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_p2 p2 b1_p2 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_p2 b1_p2 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_p2 p2 b2_p2 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_p2 b2_p2 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_p2 p2 b3_p2 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_p2 b3_p2 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* band capacitors on n2
Xc0_n2 n2 b0_n2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_n2 b0_n2 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_n2 n2 b1_n2 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_n2 b1_n2 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_n2 n2 b2_n2 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_n2 b2_n2 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_n2 n2 b3_n2 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_n2 b3_n2 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* band capacitors on p3
Xc0_p3 p3 b0_p3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_p3 b0_p3 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_p3 p3 b1_p3 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_p3 b1_p3 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_p3 p3 b2_p3 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_p3 b2_p3 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_p3 p3 b3_p3 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_p3 b3_p3 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* band capacitors on n3
Xc0_n3 n3 b0_n3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_n3 b0_n3 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_n3 n3 b1_n3 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_n3 b1_n3 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_n3 n3 b2_n3 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_n3 b2_n3 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_n3 n3 b3_n3 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_n3 b3_n3 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* band capacitors on p4
Xc0_p4 p4 b0_p4 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_p4 b0_p4 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_p4 p4 b1_p4 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_p4 b1_p4 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_p4 p4 b2_p4 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_p4 b2_p4 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_p4 p4 b3_p4 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_p4 b3_p4 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* band capacitors on n4
Xc0_n4 n4 b0_n4 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xsw0_n4 b0_n4 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_n4 n4 b1_n4 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
Xsw1_n4 b1_n4 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2_n4 n4 b2_n4 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
Xsw2_n4 b2_n4 on2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3_n4 n4 b3_n4 sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16
Xsw3_n4 b3_n4 on3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* off level of the band switches
* 1 MOhm of xhigh_po sets about 1 uA into a diode 14 times the widest switch, so an off switch of
* w 4 sinks about 45 nA from its plate above vss and clamps it hard below: the plate settles in
* about 100 ns and its loss stays under 0.5% of the capacitor's own current (w 4 and 22.4 fF).
XRoff vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=175
Xoffdiode voff voff vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
* 0.5 pF of gate holds voff while an inverter pulls eight switch gates down into it
Xoffcap vss voff vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends ring_core
