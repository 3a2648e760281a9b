* Behavioural range detector
.subckt range_det vdd vss nbias preset upc dnc lc lcb

* OR of the coarse pulses into a 150 ns RC
bor pulses vss v = v(vdd, vss)*max(0.5*(1 + tanh(20*(v(upc, vss) - 0.5*v(vdd, vss)))),
+ 0.5*(1 + tanh(20*(v(dnc, vss) - 0.5*v(vdd, vss)))))
rfilter pulses duty 150k
cfilter duty vss 1p

* Preset holds the RC node at vdd
spreset duty vdd preset vss range_switch
.model range_switch sw(vt=0.9 vh=0.05 ron=100 roff=1e12)

* Comparator with hysteresis
* Fine mode is entered below 20% duty and left above 35%. The state settles
* through a 20 ps RC, which breaks the loop through the ternary.
bstate next vss v = ((v(duty, vss) < 0.2*v(vdd, vss)) ||
+ ((v(state, vss) > 0.5*v(vdd, vss)) && (v(duty, vss) < 0.35*v(vdd, vss)))) ? v(vdd, vss) : 0
rstate next state 1k
cstate state vss 20f
blc lc vss v = v(state, vss)
blcb lcb vss v = v(vdd, state)

.ends range_det
