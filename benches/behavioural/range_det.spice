* Behavioural range detector
.subckt range_det vdd vss nbias preset acq4 upc dnc lc lcb

* OR of the coarse pulses into a 150 ns RC
bor pulses vss v = v(vdd, vss)*max(0.5*(1 + tanh(20*(v(upc, vss) - 0.5*v(vdd, vss)))),
+ 0.5*(1 + tanh(20*(v(dnc, vss) - 0.5*v(vdd, vss)))))
rfilter pulses duty 150k
cfilter duty vss 1p

* Preset holds the RC node at vdd
spreset duty vdd preset vss range_switch
.model range_switch sw(vt=0.9 vh=0.05 ron=100 roff=1e12)

* Second pole of the divided mode, 30 ns behind a buffer
bslow_in slow_in vss v = v(duty, vss)
rslow slow_in slow 30k
cslow slow vss 1p

* Comparator with hysteresis
* Fine mode is entered below 20% duty and left above 35%, or below 5% and above
* 8.75% of the second pole's node with acq4 high. The state settles through a
* 20 ps RC, which breaks the loop through the ternary.
bsense sense vss v = (v(acq4, vss) > 0.5*v(vdd, vss)) ? v(slow, vss) : v(duty, vss)
bscale scale vss v = (v(acq4, vss) > 0.5*v(vdd, vss)) ? 0.25 : 1
bstate next vss v = ((v(sense, vss) < 0.2*v(scale, vss)*v(vdd, vss)) ||
+ ((v(state, vss) > 0.5*v(vdd, vss)) && (v(sense, vss) < 0.35*v(scale, vss)*v(vdd, vss)))) ? v(vdd, vss) : 0
rstate next state 1k
cstate state vss 20f
blc lc vss v = v(state, vss)
blcb lcb vss v = v(vdd, state)

.ends range_det
