* Range detector

.subckt range_det vdd vss nbias preset acq4 upc dnc lc lcb

* Pulse OR
xor upc dnc vss vss vdd vdd pulses sky130_fd_sc_hd__or2_1

* Low-pass, 150 ns
* 2.03 fF/um2 gives 2.1 pF, and 9.8 um of 0p35 gives 72 kOhm.
xrc_r pulses filtered vss sky130_fd_pr__res_xhigh_po_0p35 l=9.8
xrc_c filtered vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Preset to coarse
xpreset_inv preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
xpreset_p filtered presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Divided mode select
xacq4_inv acq4 vss vss vdd vdd acq4b sky130_fd_sc_hd__inv_1

* Second pole for the divided mode
* The divided detector fires at 25 MHz against a quarter of the normal hysteresis,
* and the first pole alone would leave a ripple of about two thirds of it at ff
* (computed for 8.75% duty). R2 C2 of about 30 ns cut it about fivefold at 25 MHz.
* They are switched off the filtered node in normal mode, which keeps its time constant.
* minimum transmission gate, its 10 kOhm small against R2
xslow_n filtered acq4 slow_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow_p filtered acq4b slow_in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 16.3 um of 0p35 gives 120 kOhm, 11.2 um square gives 0.25 pF
xslow_r slow_in slow vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3
xslow_c slow vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* Comparator input, the filtered node or the second pole
* minimum transmission gates, since they drive only the pair's gate
xsense_fn filtered acq4b sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_fp filtered acq4 sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_sn slow acq4 sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_sp slow acq4b sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Thresholds at 0.20 and 0.35 of vdd, and a quarter of each for the divided mode
* The three lower pieces are 20 nm longer each, which keeps thr20 and thr35 where
* the single 16 um piece put them (within 0.01% of vdd at tt).
xdiv_bottom thr5 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.02
xdiv_quarter thr9 thr5 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.02
xdiv_low thr20 thr9 vss sky130_fd_pr__res_xhigh_po_0p35 l=9.02
xdiv_mid thr35 thr20 vss sky130_fd_pr__res_xhigh_po_0p35 l=12
xdiv_high vdd thr35 vss sky130_fd_pr__res_xhigh_po_0p35 l=52

* Tap pair of the mode
* The taps sit at 0.6 V or below, so lone nfets pass them.
xtap20 thr20 acq4b thr_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap5 thr5 acq4 thr_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap35 thr35 acq4b thr_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap9 thr9 acq4 thr_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hysteresis: coarse mode compares with the low tap and fine mode with the high one
xsel20 thr_low lcb thr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel35 thr_high lc thr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias, 5 uA from nbias
* pfet 2.4 uA/um at L 1: gm/ID 7.2, Vgs 1.2
xbias_n pbias_local nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_p pbias_local pbias_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Comparator
* The inputs sit at 0.3 to 0.7 V, and at 0.08 to 0.17 V in the divided mode, so
* the pair is a low-threshold pfet and its mirror low-threshold nfets, which leave
* the pair 0.2 V or more of drain headroom at ss with the lower inputs.
xcmp_tail tail pbias_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.6 uA/um at L 1: gm/ID 10, Vgs 0.54
xcmp_p1 mirror sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_p2 cmp thr tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt nfet 1.25 uA/um at L 1, Vgs about 0.6 at tt
xcmp_n1 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_n2 cmp mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gain stage, high in fine mode, 2.5 uA
* The nfet copies the mirror's size and current, so cmp trips at the mirror's
* voltage and both halves of the pair see one drain voltage. A 1/0.5 nfet here
* put the trip 15 mV off at tt and 50 mV off at ss at the divided thresholds.
xgain_n fine cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgain_p fine pbias_local vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Outputs
xlcb_inv fine vss vss vdd vdd lcb sky130_fd_sc_hd__inv_1
xlc_inv lcb vss vss vdd vdd lc sky130_fd_sc_hd__inv_2

.ends range_det
