* Behavioural loop filter
.subckt loop_filter vdd vss vctrl preset psel0 psel1

* R1 and C1 with C2 in shunt
r1 vctrl zero 15k
c1 zero vss 25p
c2 vctrl vss 1p

* Preset level, 1/3, 1/2 or 2/3 of vdd for psel 00, 01, 10
blevel level vss v = v(vdd, vss)*(1/3 + (1/6)*(0.5*(1 + tanh(20*(v(psel0, vss) - 0.5*v(vdd, vss))))
+ + 2*0.5*(1 + tanh(20*(v(psel1, vss) - 0.5*v(vdd, vss))))))
spreset vctrl level preset vss filter_switch
spresetc zero level preset vss filter_switch
.model filter_switch sw(vt=0.9 vh=0.05 ron=500 roff=1e12)

.ends loop_filter
