* Bias and pump reference

.subckt bias_gen vdd vss pd nbias pbias ncp pcp

* Power-down inverter
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Beta multiplier
* nbias is the gate of a diode nfet w=2 l=1 at 10 uA, and pbias of a diode pfet w=4 l=1 at 10 uA.
* nfet L 1 at 5 uA/um: gm/ID 9.3, Vgs 0.79
xbn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times wider, 1.25 uA/um: gm/ID 14.7, Vgs 0.68
xbn2 pbias nbias rbeta vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet 2.4 uA/um at L 1: gm/ID 7.2, Vgs 1.2
xbp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets 10 uA from the 0.11 V Vgs difference of xbn1 and xbn2
xrbeta rbeta vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.3

* Start-up
* The native device conducts while pbias stands above nbias, which happens only
* below the operating point, so it also carries the multiplier through its slow
* low-current stretch. At the operating point pbias sits below nbias and the
* device is off. Its own switch keeps it from feeding the nbias clamp in
* power-down; fed from pdb instead, it left the powerdown deck's operating point
* in the reference chain's false high-voltage state.
* minimum size, since it passes only the start-up current
xkickon kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width and the longest native length, for the least leakage at the operating point
xkick kick pbias nbias vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down clamps
xpdn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdncp ncp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpcp pcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Supply divider, VDD/2
xdivsw divtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv1 divtop vref vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xdiv2 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40

* Reference amplifier
* tail mirrors nbias at 10 uA
xotat tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.25 uA/um at L 1: gm/ID 14.7
xotan1 mirror xref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotan2 pcp vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotap1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotap2 pcp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference device, four pump fingers at 10 uA
* pcp sets 2.5 uA in one pump pfet finger (w=8 l=2) at Vsd 0.9 V.
* VDD/2 across six R1 segments gives Icp(code 01)*R1 = VDD/6.
* Fingers keep each one in the model bin of the pump's own w=8 finger.
* 0.31 uA/um at L 2: gm/ID 12
xref xref pcp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* Reference resistor, six R1 segments
xrref1 xref rref1 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.8
xrref2 rref1 rref2 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.8
xrref3 rref2 rref3 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.8
xrref4 rref3 rref4 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.8
xrref5 rref4 rref5 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.8
xrref6 rref5 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.8

* Dominant pole of the reference loop
* The pumps add about 5 pF on pcp; this gate keeps the loop stable without them.
xpcpcap vdd pcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Copy to ncp
* ncp sets 2.5 uA in one pump nfet finger (w=4 l=2) at Vds 0.85 V.
xcopy ncp pcp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 0.63 uA/um at L 2: gm/ID 15.1, four pump fingers
* Each finger is 2% wider than a pump finger because it runs at Vds 0.65 V
* against 0.85 V in the pump, and L 2 gives 1% a tenth of a volt.
xncp ncp ncp vss vss sky130_fd_pr__nfet_01v8 w=16.32 l=2 nf=4 ad=4.73 as=4.73 pd=34.96 ps=34.96

.ends bias_gen
