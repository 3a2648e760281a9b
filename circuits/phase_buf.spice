* Phase buffer

.subckt phase_buf vdd vss nbias inp inn out

* input pair
* nfet L 0.15 at Vgs 0.8: 12 uA/um, gm/ID 12.4
Xinp mirror inp sn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinn amp inn sn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mirrors nbias at 40 uA
Xtail sn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet L 0.15 at Vsg 0.9: 11.6 uA/um, gm/ID 6.7
Xloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloado amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold replica
* The replica has inv1's ratio, so the amplifier output rests at inv1's threshold and the edges are timed at zero output current, not by the swing.
Xdiodn amp amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiodp amp amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* driver
* fo4 delay 57 ps at wn 1, wp 2
Xinv1n mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv1p mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* wn 2 wp 4 into 80 fF: 125 ps up, 97 ps down, so wp is raised to 5.5
Xinv2n out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

.ends phase_buf
