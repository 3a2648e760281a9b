* Range detector

.subckt range_det vdd vss nbias preset upc dnc lc lcb

* Pulse OR
xor upc dnc vss vss vdd vdd pulses sky130_fd_sc_hd__or2_1

* Low-pass, 150 ns
* 2.03 fF/um2 gives 2.1 pF, and 9.8 um of 0p35 gives 72 kOhm.
xrc_r pulses filtered vss sky130_fd_pr__res_xhigh_po_0p35 l=9.8
xrc_c filtered vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Preset to coarse
xpreset_inv preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
xpreset_p filtered presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Thresholds at 0.20 and 0.35 of vdd
xdiv_low thr20 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=16
xdiv_mid thr35 thr20 vss sky130_fd_pr__res_xhigh_po_0p35 l=12
xdiv_high vdd thr35 vss sky130_fd_pr__res_xhigh_po_0p35 l=52

* Hysteresis: coarse mode compares with 0.20 and fine mode with 0.35
xsel20 thr20 lcb thr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel35 thr35 lc thr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias, 5 uA from nbias
* pfet 2.4 uA/um at L 1: gm/ID 7.2, Vgs 1.2
xbias_n pbias_local nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_p pbias_local pbias_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Comparator
* The inputs sit at 0.3 to 0.7 V, so the pair is a low-threshold pfet.
xcmp_tail tail pbias_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.6 uA/um at L 1: gm/ID 10, Vgs 0.54
xcmp_p1 mirror filtered tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_p2 cmp thr tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_n1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_n2 cmp mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gain stage, high in fine mode
* nfet 5 uA/um at L 0.5: gm/ID 12
xgain_n fine cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_p fine pbias_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Outputs
xlcb_inv fine vss vss vdd vdd lcb sky130_fd_sc_hd__inv_1
xlc_inv lcb vss vss vdd vdd lc sky130_fd_sc_hd__inv_2

.ends range_det
