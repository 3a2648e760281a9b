* Phase buffer
*
* Each input drives a source follower, AC-coupled into an inverter that a kit
* resistor biases at its own threshold, so the decision point does not rest on
* a pair's match: the follower's offset stops at the coupling capacitor.
* Weak cross-coupled inverters tie the two sides, which takes out their
* common threshold offset and makes both edges alike. Three stages drive the
* lane from the inp side; their skews cancel at every corner. The inn side
* carries a copy of the second stage, so both tied nodes see one load.
* The followers keep the ring's load small and the same across the tuning
* window; the coupling capacitor on the ring node itself loaded the ring
* through the first inverter's gain, 17% in band 3 at vctrl 0.6 V and 4% in
* band 5 at 0.9 V, which bent the tuning curves.

.subckt phase_buf vdd vss pd nbias inp inn out

* power-down inverter
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* native followers, w 3, l 0.5: the ring then runs within 0.6% of its
* frequency with the nfet-pair converter before, in bands 3 and 5 across the
* window at tt, and its drift from -40 to 125 C at ss and ff stays within 0.6%
* of it, so the band plan and the hold margins hold. Regular followers of w 3
* slowed the ring 2% more when cold at ss (hold margin -49 mV), and at w 2
* they ran it 3% faster
Xfp vdd inp fp vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfn vdd inn fn vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* follower tails mirror nbias (w 8, l 1 at 40 uA); bias_gen grounds nbias in
* power-down, which stops them
Xfpt fp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfnt fn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* coupling, 3 x 3: at 2 x 2 the duty error without mismatch was -1.11% at ss
* and -40 C and +0.90% at ss, a spread of 2.0%, and 3 x 3 narrows it to 1.7%
* (converter deck)
Xcp fp ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcn fn an sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* first inverters at l 0.15: with them the edges spread by 5.5 ps sigma over
* 30 samples at tt; they set most of it, and w 2 and 5 gave about 4 ps, w 1
* and 2.5 about 7.5 ps (converter deck without the followers)
Xi1pn bp ap gp vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xi1pp bp ap hp vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xi1nn bn an gn vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xi1np bn an hn vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* self-bias, 120 kohm of high_po: the input settles within a few ns of start.
* 147 kohm of xhigh_po, with its voltage-dependent body model, made the
* tuning decks 20% slower; without the followers, 20 to 40 kohm or 600 kohm
* slowed the ring more
Xrp bp ap vss sky130_fd_pr__res_high_po_0p35 l=120
Xrn bn an vss sky130_fd_pr__res_high_po_0p35 l=120

* rail switches of the first inverters, four fingers of 7 and 2.8 (eight times
* the inverter), fully on with the whole supply on their gates. At twice the
* inverter the duty cycle rose by 0.35% at ss; a switch in the self-bias path
* instead sits at mid-rail, where its resistance follows the swing, and moved
* the duty cycle at ss and -40 C by -1.3% (converter deck)
Xhp hp pd vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
Xgp gp pdb vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=3.248 as=3.248 pd=24.72 ps=24.72
Xhn hn pd vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
Xgn gn pdb vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=3.248 as=3.248 pd=24.72 ps=24.72

* power-down levels: bp high and bn low, which the tie holds without a fight.
* The resistors then take ap high and an low, and out rests low, which keeps
* the divider's dynamic nodes defined. Each side carries the other's clamp,
* off, so that both see one load
Xcpp bp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcpn bp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcnn bn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcnp bn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tie, weak against the first inverters so that it holds the sides
* complementary without latching against the input
Xtpn bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtpp bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtnn bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtnp bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* second stage: with wn 0.6 the duty cycle sat about 1% high at every corner
* wp 1.525 centres the duty error between ss and ss at -40 C; each 0.025 of wp
* adds about 0.07% at both
Xi2pn cp bp vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xi2pp cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.525 l=0.15 nf=1 ad=0.44225 as=0.44225 pd=3.63 ps=3.63
Xi2nn cn bn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xi2np cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.525 l=0.15 nf=1 ad=0.44225 as=0.44225 pd=3.63 ps=3.63

* third stage, fo4 delay 57 ps at wn 1, wp 2
Xi3pn dp cp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi3pp dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* driver: wn 2 wp 4 into 80 fF gave 125 ps up, 97 ps down, so wp is raised to 5.5
Xi4n out dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi4p out dp vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

.ends phase_buf
