* Fine charge pump

.subckt cp_fine vdd vss ncp pcp code0 code1 upf upfb dnf dnfb lc lcb en vctrl

* Enable from lc and en
xact_nand lc en vss vss vdd vdd actb sky130_fd_sc_hd__nand2_1
xact_inv actb vss vss vdd vdd act sky130_fd_sc_hd__inv_1

* Gate the pulses with the enable
* Each switch phase comes from one gate on its own detector output, a NAND on
* the true and a NOR on the complement, so both phases still change together.
* Gated off, the sources idle into dummy and never reach vctrl.
* The _2 gates turn a 160 ps pulse fully on; with a nor2_1 the slow rise of
* the NOR lost charge on short pulses and the dead zone reached 22 ps at tt.
xup_nand upf act vss vss vdd vdd uponb sky130_fd_sc_hd__nand2_2
xup_nor upfb actb vss vss vdd vdd upon sky130_fd_sc_hd__nor2_2
xdn_nand dnf act vss vss vdd vdd dnonb sky130_fd_sc_hd__nand2_2
xdn_nor dnfb actb vss vss vdd vdd dnon sky130_fd_sc_hd__nor2_2

* Code inverters
xcode0_inv code0 vss vss vdd vdd code0b sky130_fd_sc_hd__inv_1
xcode1_inv code1 vss vss vdd vdd code1b sky130_fd_sc_hd__inv_1

* Source gates of the coded units
xgp0_pass pcp code0 gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp0_off gp0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0_pass ncp code0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0_off gn0 code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1_pass pcp code1 gp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1_off gp1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1_pass ncp code1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1_off gn1 code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Up sources, 2.5 uA a finger and two fingers a unit
* pfet 0.31 uA/um at L 2: gm/ID 12
xup_base up pcp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
xup_code0 up gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup_code1 up gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* Down sources
* nfet 0.63 uA/um at L 2: gm/ID 15.1
xdn_base dn ncp vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xdn_code0 dn gn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdn_code1 dn gn1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* Up switch and steering
* Low-threshold pfets keep the switches below 1 kOhm at mid-rail.
xup_tgn up upon vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_tgp up uponb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_stn up uponb dummy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_stp up upon dummy vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Down switch and steering
xdn_tgn dn dnon vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_tgp dn dnonb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_stn dn dnonb dummy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_stp dn dnon dummy vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering node follower
* The idle sources run into dummy, which tracks vctrl, so that no charge is
* dumped into vctrl when a switch closes.
* tail of 16 fingers, 40 uA from ncp, half again the largest source it must feed alone
xbuf_tail tail ncp vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
* lvt pair keeps the tail in saturation down to vctrl 0.5 V
* 1.27 uA/um at L 1: gm/ID 15.5, Vgs 0.57
xbuf_n1 mirror vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbuf_n2 dummy dummy tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt loads keep the pair working up to vctrl 1.3 V; 1.22 uA/um at L 1: Vgs 0.62
xbuf_p1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbuf_p2 dummy mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* holds dummy while one source runs alone
xbuf_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

.ends cp_fine
