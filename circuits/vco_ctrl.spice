* Oscillator bias and replica

.subckt vco_ctrl vdd vss pd nbias vctrl vbn vbp

* V-to-I
* mirrors nbias at 20 uA, the floor of the tuning curve
Xfixed pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet_01v8_lvt L 1 at Vgs 0.7: 5.8 uA/um, gm/ID 8.6, so it conducts from the bottom of the window
Xtune pgate vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 10 kohm, which sets the slope of the V-to-I
Xrdeg src vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8
* pfet L 0.5 at Vsg 1.1: 2.6 uA/um, gm/ID 9.0
Xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpmirror vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a quarter of a ring tail
Xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica half cell
* a quarter of a ring stage
Xrtail rt vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrin rep vdd rt vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrdiode rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.425 l=0.35 nf=1 ad=0.4133 as=0.4133 pd=3.43 ps=3.43
Xrbias rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.425 l=0.35 nf=1 ad=0.4133 as=0.4133 pd=3.43 ps=3.43

* replica amplifier
* mirrors nbias at 20 uA
Xatail at nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet L 0.5 at Vgs 0.8: 7.2 uA/um, gm/ID 10.5
Xain am rep at vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xafb vbp vbp at vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet L 0.5 at Vsg 1.2: 5.6 uA/um, gm/ID 6.4
Xaload am am vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaout vbp am vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* fo1 delay 27 ps
Xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpdvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdgate pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_ctrl
