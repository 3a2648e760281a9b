* Behavioural divider after a divided ring
.subckt div678 vdd vss clk sel0 sel1 out

* Square up the clock that ring_core_fitted has already divided by 8
* The select pins are ignored, so only a divide ratio of 8 is modelled.
bout out vss v = v(vdd, vss)*0.5*(1 + tanh(20*(v(clk, vss) - 0.5*v(vdd, vss))/v(vdd, vss)))

.ends div678
