* Coarse charge pump

.subckt cp_coarse vdd vss ncp pcp code0 code1 upc dnc lcb en vctrl

* Gate the pulses with lcb and en
xup_nand upc lcb en vss vss vdd vdd uponb sky130_fd_sc_hd__nand3_1
xup_inv uponb vss vss vdd vdd upon sky130_fd_sc_hd__inv_1
xdn_nand dnc lcb en vss vss vdd vdd dnonb sky130_fd_sc_hd__nand3_1
xdn_inv dnonb vss vss vdd vdd dnon sky130_fd_sc_hd__inv_1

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

* Up sources, 2.5 uA a finger and five fingers a unit
* pfet 0.31 uA/um at L 2: gm/ID 12
xup_base up pcp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=15 ad=34.8 as=34.8 pd=248.7 ps=248.7
xup_code0 up gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
xup_code1 up gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8

* Down sources
* nfet 0.63 uA/um at L 2: gm/ID 15.1
xdn_base dn ncp vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=15 ad=17.4 as=17.4 pd=128.7 ps=128.7
xdn_code0 dn gn0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
xdn_code1 dn gn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* Up switch and steering
* Low-threshold pfets keep the switches below 1 kOhm at mid-rail.
xup_tgn up upon vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_tgp up uponb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup_stn up uponb dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_stp up upon dummy vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Down switch and steering
xdn_tgn dn dnon vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_tgp dn dnonb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_stn dn dnonb dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_stp dn dnon dummy vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Steering node follower
* The idle sources run into dummy, which tracks vctrl, so that no charge is
* dumped into vctrl when a switch closes.
* tail of 40 fingers, 100 uA from ncp, half again the largest source it must feed alone
xbuf_tail tail ncp vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=40 ad=46.40 as=46.40 pd=343.20 ps=343.20
* lvt pair keeps the tail in saturation down to vctrl 0.5 V
* 1.27 uA/um at L 1: gm/ID 15.5, Vgs 0.57
xbuf_n1 mirror vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58
xbuf_n2 dummy dummy tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58
* lvt loads keep the pair working up to vctrl 1.3 V; 1.22 uA/um at L 1: Vgs 0.62
xbuf_p1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58
xbuf_p2 dummy mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58
* holds dummy while one source runs alone
xbuf_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63

.ends cp_coarse
