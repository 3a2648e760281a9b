* Loop filter values

* Supply, with preset and its level held low through a buffer
vsupply vdd 0 {vdd}
vlow low_in 0 0
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* Filter stepped at vctrl from 0.8 to 1.0 V
xfilter vdd 0 vctrl low low low loop_filter
vstep vctrl 0 pwl(0 0.8 10n 0.8 11n 1)

* Run
.options method=trap
.tran 10p 230n 0 100p

* R1 from its current once vctrl is still, when C2 takes none
.meas tran top_v find v(vctrl) at=20n
.meas tran zero_v find v(xfilter.zero) at=20n
.meas tran step_amps find i(vstep) at=20n
.meas tran r1_kohm param='(top_v-zero_v)/abs(step_amps)/1e3'

* C1 from the charge through R1 while vctrl is still
.meas tran charge_late integ i(vstep) from=20n to=220n
.meas tran zero_late find v(xfilter.zero) at=220n
.meas tran c1_pf param='-charge_late/(zero_late-zero_v)*1e12'

* C2 from the charge across the step less what C1 took
.meas tran charge_step integ i(vstep) from=5n to=20n
.meas tran top_early find v(vctrl) at=5n
.meas tran zero_early find v(xfilter.zero) at=5n
.meas tran c2_pf param='(-charge_step-c1_pf*1e-12*(zero_v-zero_early))/(top_v-top_early)*1e12'
.end
