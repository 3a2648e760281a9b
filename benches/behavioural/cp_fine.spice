* Behavioural fine charge pump
.subckt cp_fine vdd vss ncp pcp code0 code1 upf upfb dnf dnfb lc lcb en vctrl

* Logic levels as fractions
bup up 0 v = 0.5*(1 + tanh(20*(v(upf, vss) - 0.5*v(vdd, vss))))
bdn dn 0 v = 0.5*(1 + tanh(20*(v(dnf, vss) - 0.5*v(vdd, vss))))
bgate gate 0 v = 0.5*(1 + tanh(20*(v(lc, vss) - 0.5*v(vdd, vss))))
+ * 0.5*(1 + tanh(20*(v(en, vss) - 0.5*v(vdd, vss))))
bscale scale 0 v = 0.75 + 0.25*0.5*(1 + tanh(20*(v(code0, vss) - 0.5*v(vdd, vss))))
+ + 0.5*0.5*(1 + tanh(20*(v(code1, vss) - 0.5*v(vdd, vss))))

* 20 uA at code 01, falling off within 0.25 V of either rail
bpump vss vctrl i = {20u}*v(scale)*v(gate)*(v(up)*0.5*(1 + tanh(20*(v(vdd, vctrl) - 0.25)))
+ - v(dn)*0.5*(1 + tanh(20*(v(vctrl, vss) - 0.25))))

.ends cp_fine
