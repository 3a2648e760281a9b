* Oscillator bias and replica

.subckt vco_ctrl vdd vss pd nbias vctrl vbf vbn vbp

* Swing reference
* The fixed share of the control current is the Vsg of a load replica across a resistor,
* so it falls where the ring's swing falls and the ring's frequency at fixed band and vctrl
* stays within a few percent over -40 to 125 C.
* pfet_01v8_lvt L 0.35 at Vsg 0.65: 10.8 uA/um, gm/ID 4.9, under half the loads' density to keep headroom at ss and -40 C
Xsref rb ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 50 kohm, 26% of it xhigh_po (-1470 ppm/K) against high_po (+514 ppm/K), for a TC near zero
XRfh vdd rfm vss sky130_fd_pr__res_high_po_0p35 l=38.76
XRfx rfm ra vss sky130_fd_pr__res_xhigh_po_0p35 l=1.97
* The follower sits in its own n-well at its source, since a regular pfet with its
* well at vdd needs 1.1 V of Vsg there and pins rb at ground.
* pfet_01v8_lvt L 0.5 at Vsg 0.50: 0.75 uA/um
Xsfol rc rb ra ra sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet_01v8_lvt L 1 at Vgs 0.48: 0.3 uA/um, gm/ID 21, low Vgs for headroom under the follower
Xsdiode rc rc vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
Xssink rb rc vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* dominant pole of the reference loop
Xscap vdd rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Start-up: 0.3 uA from nbias pulls rb off the rail, 2.5% of the reference current.
Xstart rb nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tuned share
* Four times the current of a single-branch design at the same densities, so that the pfet mirror
* below needs a gain of only 2.35 and its gate node settles in about 1.5 ns at mid-rail, as fast as the
* single branch. At a gain of 4.7 a vctrl step settled in about 2.4 ns, and stepped tuning sweeps
* read their steps unequally.
* nfet_03v3_nvt L 0.9 at Vgs 0.24: 3.5 uA/um, gm/ID 11, so it follows vctrl from 0.5 V at every corner
Xtune td vctrl st vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* 8.75 kohm of the same mix sets Kvco/f near 0.3 /V against the fixed share
XRth st rtm vss sky130_fd_pr__res_high_po_0p35 l=6.7075
XRtx rtm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.35
* Second follower with a regular nfet, whose body effect holds it nearly off below about 0.7 V.
* At a quarter of today's current and half today's share of the tuned branch it added 2.9 to 4.0 uA
* at 1.3 V and lifted the top step of Kvco/f at ff, 1.71 V and 125 C from 0.19 to 0.23 /V
* (scripts/vco_drift.py, schematic). With the split tails the same share left the top step of band 15
* at 0.208 /V at tt (settled points, schematic), so the share is doubled: 0.226 /V there, and 0.231
* at ff, where band 3 reads 0.442 /V from 0.6 to 0.7 V.
* nfet L 1 at Vgs 0.8 with 0.5 V of source at 1.3 V: 1.5 to 2 uA/um
Xknee td vctrl sk vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* 17.5 kohm, the mix of the tuned share at twice its length
XRkh sk rkm vss sky130_fd_pr__res_high_po_0p35 l=13.415
XRkx rkm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7

* Subtracted share
* A filtered copy of the reference current is taken from the tuned branch, so the
* tuned share starts near 0.4 V at ss and -40 C with low R and C, and the fixed share carries the
* rest. Above that point the sum of both shares, and with it the tuning curve, is that of a single branch.
* nfet_01v8_lvt L 1, the reference diode's size
Xscopy subd rc vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
* pfet_01v8_lvt L 4 at 14 uA: long, so that the subtracted current's own flicker stays small
Xsubd subd subd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
* 1.1 Mohm and about 2.7 pF of gate, a pole near 54 kHz
XRsub subd subf vss sky130_fd_pr__res_xhigh_po_0p35 l=192.5
Xsubcap vdd subf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xsub sum subf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74

* Tuned share into vbn
* pfet_01v8_lvt L 0.5 at Vsg 0.53: 1 uA/um, low Vsg so that the native keeps its Vds up to 2VDD/3 at 1.71 V
Xsum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=8 ad=18.56 as=23.2 pd=66.32 ps=82.9
* 2.35 times Xsum, which with the diode at twice a tail gives the single branch's gain from vctrl
Xout vbn sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=16 ad=43.5 as=48.9375 pd=154.64 ps=173.97
* nfet L 1, two tuned tails: the diode's flicker reaches the four tuned tails in common, so it gets
* 32 times the area of the single tail's diode (2.96/0.5), and 80 uA at tt
Xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=2 ad=6.96 as=13.92 pd=24.58 ps=49.16

* Fixed share into vbf
Xfcopy fsum rc vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
Xfsum fsum fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1.74 times the reference, which with the tails' lower Vds gives the single branch's current at vctrl's bottom
Xfout vbfd fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27.8 l=0.5 nf=2 ad=4.031 as=8.062 pd=14.48 ps=28.96
* nfet L 0.5 at Vgs 0.85: 10.5 uA/um, the fixed tails' density
Xfdiode vbfd vbfd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
* 1.1 Mohm and 2.7 pF, a pole near 54 kHz that settles within the sequencer's 20 us wait
XRfilt vbfd vbf vss sky130_fd_pr__res_xhigh_po_0p35 l=192.5
Xfcap vss vbf vss vss sky130_fd_pr__nfet_01v8 w=18 l=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Replica half cell
* Two ring half cells rather than a quarter of one, because the replica's tail noise moves vbp
* and with it all eight loads at once. It costs about 380 uA more at tt.
Xrtailf rt vbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
Xrtailt rt vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=2 ad=6.96 as=13.92 pd=24.58 ps=49.16
Xrin rep vdd rt vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
Xrdiode rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.015 as=2.03 pd=4.08 ps=8.16
Xrbias rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.015 as=2.03 pd=4.08 ps=8.16

* Replica amplifier
* mirrors nbias at 20 uA
Xatail at nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet L 2 at 10 uA: 32 times the area of 2/0.5, since the pair's flicker reaches vbp directly
Xain am rep at vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
Xafb vbp vbp at vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
* pfet L 1 at Vsg 1.2: 2.8 uA/um, gm/ID 6.4
Xaload am am vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaout vbp am vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down
* fo1 delay 27 ps
Xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpdvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdsum sum pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdrb rb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdvbf vbf pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdsubd subd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter bypass after power-down
* slow rises through 1 Mohm into 1.2 pF once pd falls, and until it passes the inverter's threshold,
* about 1 us, both filter resistors are shorted, so the bias starts within a microsecond rather
* than the filters' 15 us. The series switch leaves the resistor without current in power-down.
Xslowsw slowr pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRslow slowr slow vss sky130_fd_pr__res_xhigh_po_0p35 l=175
Xslowcap vss slow vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xslowrst slow pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbypinvn bypass slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbypinvp bypass slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbypbinvn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbypbinvp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbypvbf vbfd bypass vbf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbypsub subd bypassb subf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Opens the tuned branch on the follower's drain side, where both ends of the switch stay
* between the rails, because a switch under the resistor gave a false operating point.
* lvt, because sum sits only 1.0 V above pd at ss and -40 C, where a regular pfet is off
* pfet_01v8_lvt L 0.35 at Vsg 1.0: 18 mV at 21 uA at ss, -40 C and vctrl 1.3 V (DC run, commit 66a288c)
Xpdtune td pd sum vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=42.32 ps=52.9

.ends vco_ctrl
