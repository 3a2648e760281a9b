* Behavioural coarse charge pump
.subckt cp_coarse vdd vss ncp pcp code0 code1 upc dnc lcb en vctrl

* Logic levels as fractions
bup up 0 v = 0.5*(1 + tanh(20*(v(upc, vss) - 0.5*v(vdd, vss))))
bdn dn 0 v = 0.5*(1 + tanh(20*(v(dnc, vss) - 0.5*v(vdd, vss))))
bgate gate 0 v = 0.5*(1 + tanh(20*(v(lcb, vss) - 0.5*v(vdd, vss))))
+ * 0.5*(1 + tanh(20*(v(en, vss) - 0.5*v(vdd, vss))))
bscale scale 0 v = 0.75 + 0.25*0.5*(1 + tanh(20*(v(code0, vss) - 0.5*v(vdd, vss))))
+ + 0.5*0.5*(1 + tanh(20*(v(code1, vss) - 0.5*v(vdd, vss))))

* 50 uA at code 01, falling off within 0.25 V of either rail
bpump vss vctrl i = {50u}*v(scale)*v(gate)*(v(up)*0.5*(1 + tanh(20*(v(vdd, vctrl) - 0.25)))
+ - v(dn)*0.5*(1 + tanh(20*(v(vctrl, vss) - 0.25))))

.ends cp_coarse
