* Behavioural bias generator
.subckt bias_gen vdd vss pd nbias pbias ncp pcp

* Mirror diodes fed from ideal currents
bnbias vdd nbias i = {10u}*(1 - 0.5*(1 + tanh(20*(v(pd, vss) - 0.5*v(vdd, vss)))))
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
bpbias pbias vss i = {10u}*(1 - 0.5*(1 + tanh(20*(v(pd, vss) - 0.5*v(vdd, vss)))))
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pump reference, one pump finger at 2.5 uA
bncp vdd ncp i = {2.5u}*(1 - 0.5*(1 + tanh(20*(v(pd, vss) - 0.5*v(vdd, vss)))))
xncp ncp ncp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
bpcp pcp vss i = {2.5u}*(1 - 0.5*(1 + tanh(20*(v(pd, vss) - 0.5*v(vdd, vss)))))
xpcp pcp pcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias_gen
