* Charge pump currents

* Supply and static levels
vsupply vdd 0 {vdd}
vhigh high_in 0 {vdd}
vlow low_in 0 0
xhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* Pump references, one for each pump so that neither disturbs the other
xbias_fine vdd 0 low nbias_fine pbias_fine ncp_fine pcp_fine bias_gen
xbias_coarse vdd 0 low nbias_coarse pbias_coarse ncp_coarse pcp_coarse bias_gen
* Start the references near their point, since gmin stepping can settle them off
* Each copy's steering nodes start at its level too (below), which lets the
* operating point converge in about 30 iterations. Without them it fell back
* to gmin stepping, which took two thirds of the run.
.nodeset v(pcp_fine)={vdd-1.15} v(ncp_fine)=0.65 v(nbias_fine)=0.78
.nodeset v(pcp_coarse)={vdd-1.15} v(ncp_coarse)=0.65 v(nbias_coarse)=0.78
.nodeset v(xbias_fine.xref)={vdd/2} v(xbias_fine.rref1)={vdd/2*5/6} v(xbias_fine.rref2)={vdd/2*4/6} v(xbias_fine.rref3)={vdd/2*3/6} v(xbias_fine.rref4)={vdd/2*2/6} v(xbias_fine.rref5)={vdd/2*1/6}
.nodeset v(xbias_coarse.xref)={vdd/2} v(xbias_coarse.rref1)={vdd/2*5/6} v(xbias_coarse.rref2)={vdd/2*4/6} v(xbias_coarse.rref3)={vdd/2*3/6} v(xbias_coarse.rref4)={vdd/2*2/6} v(xbias_coarse.rref5)={vdd/2*1/6}

* Five 4 ns up pulses from 60 ns, then five down pulses from 110 ns
vup_in up_in 0 pwl(0 0
+ 60n 0 60.1n {vdd} 64n {vdd} 64.1n 0
+ 70n 0 70.1n {vdd} 74n {vdd} 74.1n 0
+ 80n 0 80.1n {vdd} 84n {vdd} 84.1n 0
+ 90n 0 90.1n {vdd} 94n {vdd} 94.1n 0
+ 100n 0 100.1n {vdd} 104n {vdd} 104.1n 0)
vupb_in upb_in 0 pwl(0 {vdd}
+ 60n {vdd} 60.1n 0 64n 0 64.1n {vdd}
+ 70n {vdd} 70.1n 0 74n 0 74.1n {vdd}
+ 80n {vdd} 80.1n 0 84n 0 84.1n {vdd}
+ 90n {vdd} 90.1n 0 94n 0 94.1n {vdd}
+ 100n {vdd} 100.1n 0 104n 0 104.1n {vdd})
vdn_in dn_in 0 pwl(0 0
+ 110n 0 110.1n {vdd} 114n {vdd} 114.1n 0
+ 120n 0 120.1n {vdd} 124n {vdd} 124.1n 0
+ 130n 0 130.1n {vdd} 134n {vdd} 134.1n 0
+ 140n 0 140.1n {vdd} 144n {vdd} 144.1n 0
+ 150n 0 150.1n {vdd} 154n {vdd} 154.1n 0)
vdnb_in dnb_in 0 pwl(0 {vdd}
+ 110n {vdd} 110.1n 0 114n 0 114.1n {vdd}
+ 120n {vdd} 120.1n 0 124n 0 124.1n {vdd}
+ 130n {vdd} 130.1n 0 134n 0 134.1n {vdd}
+ 140n {vdd} 140.1n 0 144n 0 144.1n {vdd}
+ 150n {vdd} 150.1n 0 154n 0 154.1n {vdd})
xup_fine up_in 0 0 vdd vdd up_fine sky130_fd_sc_hd__buf_8
xupb_fine upb_in 0 0 vdd vdd upb_fine sky130_fd_sc_hd__buf_8
xdn_fine dn_in 0 0 vdd vdd dn_fine sky130_fd_sc_hd__buf_8
xdnb_fine dnb_in 0 0 vdd vdd dnb_fine sky130_fd_sc_hd__buf_8
xup_coarse up_in 0 0 vdd vdd up_coarse sky130_fd_sc_hd__buf_8
xdn_coarse dn_in 0 0 vdd vdd dn_coarse sky130_fd_sc_hd__buf_8

* The 50 pF loads are ideal capacitors, because each current is read from
* its load's voltage step

* Fine pump at every code and level, each on 50 pF
xfine_c0_500 vdd 0 ncp_fine pcp_fine low low up_fine upb_fine dn_fine dnb_fine high low high fine_c0_500 cp_fine
cload_fine_c0_500 fine_c0_500 0 50p
.ic v(fine_c0_500)=0.5
.nodeset v(xfine_c0_500.dummy)=0.5 v(xfine_c0_500.up)=0.5 v(xfine_c0_500.dn)=0.5
xfine_c0_900 vdd 0 ncp_fine pcp_fine low low up_fine upb_fine dn_fine dnb_fine high low high fine_c0_900 cp_fine
cload_fine_c0_900 fine_c0_900 0 50p
.ic v(fine_c0_900)=0.9
.nodeset v(xfine_c0_900.dummy)=0.9 v(xfine_c0_900.up)=0.9 v(xfine_c0_900.dn)=0.9
xfine_c0_1300 vdd 0 ncp_fine pcp_fine low low up_fine upb_fine dn_fine dnb_fine high low high fine_c0_1300 cp_fine
cload_fine_c0_1300 fine_c0_1300 0 50p
.ic v(fine_c0_1300)=1.3
.nodeset v(xfine_c0_1300.dummy)=1.3 v(xfine_c0_1300.up)=1.3 v(xfine_c0_1300.dn)=1.3
xfine_c1_500 vdd 0 ncp_fine pcp_fine high low up_fine upb_fine dn_fine dnb_fine high low high fine_c1_500 cp_fine
cload_fine_c1_500 fine_c1_500 0 50p
.ic v(fine_c1_500)=0.5
.nodeset v(xfine_c1_500.dummy)=0.5 v(xfine_c1_500.up)=0.5 v(xfine_c1_500.dn)=0.5
xfine_c1_900 vdd 0 ncp_fine pcp_fine high low up_fine upb_fine dn_fine dnb_fine high low high fine_c1_900 cp_fine
cload_fine_c1_900 fine_c1_900 0 50p
.ic v(fine_c1_900)=0.9
.nodeset v(xfine_c1_900.dummy)=0.9 v(xfine_c1_900.up)=0.9 v(xfine_c1_900.dn)=0.9
xfine_c1_1300 vdd 0 ncp_fine pcp_fine high low up_fine upb_fine dn_fine dnb_fine high low high fine_c1_1300 cp_fine
cload_fine_c1_1300 fine_c1_1300 0 50p
.ic v(fine_c1_1300)=1.3
.nodeset v(xfine_c1_1300.dummy)=1.3 v(xfine_c1_1300.up)=1.3 v(xfine_c1_1300.dn)=1.3
xfine_c2_500 vdd 0 ncp_fine pcp_fine low high up_fine upb_fine dn_fine dnb_fine high low high fine_c2_500 cp_fine
cload_fine_c2_500 fine_c2_500 0 50p
.ic v(fine_c2_500)=0.5
.nodeset v(xfine_c2_500.dummy)=0.5 v(xfine_c2_500.up)=0.5 v(xfine_c2_500.dn)=0.5
xfine_c2_900 vdd 0 ncp_fine pcp_fine low high up_fine upb_fine dn_fine dnb_fine high low high fine_c2_900 cp_fine
cload_fine_c2_900 fine_c2_900 0 50p
.ic v(fine_c2_900)=0.9
.nodeset v(xfine_c2_900.dummy)=0.9 v(xfine_c2_900.up)=0.9 v(xfine_c2_900.dn)=0.9
xfine_c2_1300 vdd 0 ncp_fine pcp_fine low high up_fine upb_fine dn_fine dnb_fine high low high fine_c2_1300 cp_fine
cload_fine_c2_1300 fine_c2_1300 0 50p
.ic v(fine_c2_1300)=1.3
.nodeset v(xfine_c2_1300.dummy)=1.3 v(xfine_c2_1300.up)=1.3 v(xfine_c2_1300.dn)=1.3
xfine_c3_500 vdd 0 ncp_fine pcp_fine high high up_fine upb_fine dn_fine dnb_fine high low high fine_c3_500 cp_fine
cload_fine_c3_500 fine_c3_500 0 50p
.ic v(fine_c3_500)=0.5
.nodeset v(xfine_c3_500.dummy)=0.5 v(xfine_c3_500.up)=0.5 v(xfine_c3_500.dn)=0.5
xfine_c3_900 vdd 0 ncp_fine pcp_fine high high up_fine upb_fine dn_fine dnb_fine high low high fine_c3_900 cp_fine
cload_fine_c3_900 fine_c3_900 0 50p
.ic v(fine_c3_900)=0.9
.nodeset v(xfine_c3_900.dummy)=0.9 v(xfine_c3_900.up)=0.9 v(xfine_c3_900.dn)=0.9
xfine_c3_1300 vdd 0 ncp_fine pcp_fine high high up_fine upb_fine dn_fine dnb_fine high low high fine_c3_1300 cp_fine
cload_fine_c3_1300 fine_c3_1300 0 50p
.ic v(fine_c3_1300)=1.3
.nodeset v(xfine_c3_1300.dummy)=1.3 v(xfine_c3_1300.up)=1.3 v(xfine_c3_1300.dn)=1.3
* Fine pump held off at code 11
xfine_off vdd 0 ncp_fine pcp_fine high high up_fine upb_fine dn_fine dnb_fine low high high fine_off cp_fine
cload_fine_off fine_off 0 50p
.ic v(fine_off)=0.9
.nodeset v(xfine_off.dummy)=0.9 v(xfine_off.up)=0.9 v(xfine_off.dn)=0.9

* Coarse pump at every code and level, each on 50 pF
xcoarse_c0_500 vdd 0 ncp_coarse pcp_coarse low low up_coarse dn_coarse high high coarse_c0_500 cp_coarse
cload_coarse_c0_500 coarse_c0_500 0 50p
.ic v(coarse_c0_500)=0.5
.nodeset v(xcoarse_c0_500.dummy)=0.5 v(xcoarse_c0_500.up)=0.5 v(xcoarse_c0_500.dn)=0.5
xcoarse_c0_900 vdd 0 ncp_coarse pcp_coarse low low up_coarse dn_coarse high high coarse_c0_900 cp_coarse
cload_coarse_c0_900 coarse_c0_900 0 50p
.ic v(coarse_c0_900)=0.9
.nodeset v(xcoarse_c0_900.dummy)=0.9 v(xcoarse_c0_900.up)=0.9 v(xcoarse_c0_900.dn)=0.9
xcoarse_c0_1300 vdd 0 ncp_coarse pcp_coarse low low up_coarse dn_coarse high high coarse_c0_1300 cp_coarse
cload_coarse_c0_1300 coarse_c0_1300 0 50p
.ic v(coarse_c0_1300)=1.3
.nodeset v(xcoarse_c0_1300.dummy)=1.3 v(xcoarse_c0_1300.up)=1.3 v(xcoarse_c0_1300.dn)=1.3
xcoarse_c1_500 vdd 0 ncp_coarse pcp_coarse high low up_coarse dn_coarse high high coarse_c1_500 cp_coarse
cload_coarse_c1_500 coarse_c1_500 0 50p
.ic v(coarse_c1_500)=0.5
.nodeset v(xcoarse_c1_500.dummy)=0.5 v(xcoarse_c1_500.up)=0.5 v(xcoarse_c1_500.dn)=0.5
xcoarse_c1_900 vdd 0 ncp_coarse pcp_coarse high low up_coarse dn_coarse high high coarse_c1_900 cp_coarse
cload_coarse_c1_900 coarse_c1_900 0 50p
.ic v(coarse_c1_900)=0.9
.nodeset v(xcoarse_c1_900.dummy)=0.9 v(xcoarse_c1_900.up)=0.9 v(xcoarse_c1_900.dn)=0.9
xcoarse_c1_1300 vdd 0 ncp_coarse pcp_coarse high low up_coarse dn_coarse high high coarse_c1_1300 cp_coarse
cload_coarse_c1_1300 coarse_c1_1300 0 50p
.ic v(coarse_c1_1300)=1.3
.nodeset v(xcoarse_c1_1300.dummy)=1.3 v(xcoarse_c1_1300.up)=1.3 v(xcoarse_c1_1300.dn)=1.3
xcoarse_c2_500 vdd 0 ncp_coarse pcp_coarse low high up_coarse dn_coarse high high coarse_c2_500 cp_coarse
cload_coarse_c2_500 coarse_c2_500 0 50p
.ic v(coarse_c2_500)=0.5
.nodeset v(xcoarse_c2_500.dummy)=0.5 v(xcoarse_c2_500.up)=0.5 v(xcoarse_c2_500.dn)=0.5
xcoarse_c2_900 vdd 0 ncp_coarse pcp_coarse low high up_coarse dn_coarse high high coarse_c2_900 cp_coarse
cload_coarse_c2_900 coarse_c2_900 0 50p
.ic v(coarse_c2_900)=0.9
.nodeset v(xcoarse_c2_900.dummy)=0.9 v(xcoarse_c2_900.up)=0.9 v(xcoarse_c2_900.dn)=0.9
xcoarse_c2_1300 vdd 0 ncp_coarse pcp_coarse low high up_coarse dn_coarse high high coarse_c2_1300 cp_coarse
cload_coarse_c2_1300 coarse_c2_1300 0 50p
.ic v(coarse_c2_1300)=1.3
.nodeset v(xcoarse_c2_1300.dummy)=1.3 v(xcoarse_c2_1300.up)=1.3 v(xcoarse_c2_1300.dn)=1.3
xcoarse_c3_500 vdd 0 ncp_coarse pcp_coarse high high up_coarse dn_coarse high high coarse_c3_500 cp_coarse
cload_coarse_c3_500 coarse_c3_500 0 50p
.ic v(coarse_c3_500)=0.5
.nodeset v(xcoarse_c3_500.dummy)=0.5 v(xcoarse_c3_500.up)=0.5 v(xcoarse_c3_500.dn)=0.5
xcoarse_c3_900 vdd 0 ncp_coarse pcp_coarse high high up_coarse dn_coarse high high coarse_c3_900 cp_coarse
cload_coarse_c3_900 coarse_c3_900 0 50p
.ic v(coarse_c3_900)=0.9
.nodeset v(xcoarse_c3_900.dummy)=0.9 v(xcoarse_c3_900.up)=0.9 v(xcoarse_c3_900.dn)=0.9
xcoarse_c3_1300 vdd 0 ncp_coarse pcp_coarse high high up_coarse dn_coarse high high coarse_c3_1300 cp_coarse
cload_coarse_c3_1300 coarse_c3_1300 0 50p
.ic v(coarse_c3_1300)=1.3
.nodeset v(xcoarse_c3_1300.dummy)=1.3 v(xcoarse_c3_1300.up)=1.3 v(xcoarse_c3_1300.dn)=1.3
* Coarse pump held off at code 11
xcoarse_off vdd 0 ncp_coarse pcp_coarse high high up_coarse dn_coarse low high coarse_off cp_coarse
cload_coarse_off coarse_off 0 50p
.ic v(coarse_off)=0.9
.nodeset v(xcoarse_off.dummy)=0.9 v(xcoarse_off.up)=0.9 v(xcoarse_off.dn)=0.9

* R1 of a loop filter with its preset off, from the current of a 0.2 V step
xfilter vdd 0 r1_top low low low loop_filter
vr1 r1_top 0 pwl(0 0.8 5n 0.8 6n 1)

* Run
* The 50 pF loads integrate each pulse, and every pulse edge is a source
* breakpoint, so a 1 ns largest step gives every current within 0.05% of a
* 0.1 ns one.
.options method=trap itl1=400
.tran 1n 165n

* Capacitor voltages before the quiet span, the two trains and after
.meas tran fine_c0_500_quiet find v(fine_c0_500) at=18n
.meas tran fine_c0_500_up find v(fine_c0_500) at=58n
.meas tran fine_c0_500_dn find v(fine_c0_500) at=108n
.meas tran fine_c0_500_end find v(fine_c0_500) at=158n
.meas tran fine_c0_900_quiet find v(fine_c0_900) at=18n
.meas tran fine_c0_900_up find v(fine_c0_900) at=58n
.meas tran fine_c0_900_dn find v(fine_c0_900) at=108n
.meas tran fine_c0_900_end find v(fine_c0_900) at=158n
.meas tran fine_c0_1300_quiet find v(fine_c0_1300) at=18n
.meas tran fine_c0_1300_up find v(fine_c0_1300) at=58n
.meas tran fine_c0_1300_dn find v(fine_c0_1300) at=108n
.meas tran fine_c0_1300_end find v(fine_c0_1300) at=158n
.meas tran fine_c1_500_quiet find v(fine_c1_500) at=18n
.meas tran fine_c1_500_up find v(fine_c1_500) at=58n
.meas tran fine_c1_500_dn find v(fine_c1_500) at=108n
.meas tran fine_c1_500_end find v(fine_c1_500) at=158n
.meas tran fine_c1_900_quiet find v(fine_c1_900) at=18n
.meas tran fine_c1_900_up find v(fine_c1_900) at=58n
.meas tran fine_c1_900_dn find v(fine_c1_900) at=108n
.meas tran fine_c1_900_end find v(fine_c1_900) at=158n
.meas tran fine_c1_1300_quiet find v(fine_c1_1300) at=18n
.meas tran fine_c1_1300_up find v(fine_c1_1300) at=58n
.meas tran fine_c1_1300_dn find v(fine_c1_1300) at=108n
.meas tran fine_c1_1300_end find v(fine_c1_1300) at=158n
.meas tran fine_c2_500_quiet find v(fine_c2_500) at=18n
.meas tran fine_c2_500_up find v(fine_c2_500) at=58n
.meas tran fine_c2_500_dn find v(fine_c2_500) at=108n
.meas tran fine_c2_500_end find v(fine_c2_500) at=158n
.meas tran fine_c2_900_quiet find v(fine_c2_900) at=18n
.meas tran fine_c2_900_up find v(fine_c2_900) at=58n
.meas tran fine_c2_900_dn find v(fine_c2_900) at=108n
.meas tran fine_c2_900_end find v(fine_c2_900) at=158n
.meas tran fine_c2_1300_quiet find v(fine_c2_1300) at=18n
.meas tran fine_c2_1300_up find v(fine_c2_1300) at=58n
.meas tran fine_c2_1300_dn find v(fine_c2_1300) at=108n
.meas tran fine_c2_1300_end find v(fine_c2_1300) at=158n
.meas tran fine_c3_500_quiet find v(fine_c3_500) at=18n
.meas tran fine_c3_500_up find v(fine_c3_500) at=58n
.meas tran fine_c3_500_dn find v(fine_c3_500) at=108n
.meas tran fine_c3_500_end find v(fine_c3_500) at=158n
.meas tran fine_c3_900_quiet find v(fine_c3_900) at=18n
.meas tran fine_c3_900_up find v(fine_c3_900) at=58n
.meas tran fine_c3_900_dn find v(fine_c3_900) at=108n
.meas tran fine_c3_900_end find v(fine_c3_900) at=158n
.meas tran fine_c3_1300_quiet find v(fine_c3_1300) at=18n
.meas tran fine_c3_1300_up find v(fine_c3_1300) at=58n
.meas tran fine_c3_1300_dn find v(fine_c3_1300) at=108n
.meas tran fine_c3_1300_end find v(fine_c3_1300) at=158n
.meas tran coarse_c0_500_quiet find v(coarse_c0_500) at=18n
.meas tran coarse_c0_500_up find v(coarse_c0_500) at=58n
.meas tran coarse_c0_500_dn find v(coarse_c0_500) at=108n
.meas tran coarse_c0_500_end find v(coarse_c0_500) at=158n
.meas tran coarse_c0_900_quiet find v(coarse_c0_900) at=18n
.meas tran coarse_c0_900_up find v(coarse_c0_900) at=58n
.meas tran coarse_c0_900_dn find v(coarse_c0_900) at=108n
.meas tran coarse_c0_900_end find v(coarse_c0_900) at=158n
.meas tran coarse_c0_1300_quiet find v(coarse_c0_1300) at=18n
.meas tran coarse_c0_1300_up find v(coarse_c0_1300) at=58n
.meas tran coarse_c0_1300_dn find v(coarse_c0_1300) at=108n
.meas tran coarse_c0_1300_end find v(coarse_c0_1300) at=158n
.meas tran coarse_c1_500_quiet find v(coarse_c1_500) at=18n
.meas tran coarse_c1_500_up find v(coarse_c1_500) at=58n
.meas tran coarse_c1_500_dn find v(coarse_c1_500) at=108n
.meas tran coarse_c1_500_end find v(coarse_c1_500) at=158n
.meas tran coarse_c1_900_quiet find v(coarse_c1_900) at=18n
.meas tran coarse_c1_900_up find v(coarse_c1_900) at=58n
.meas tran coarse_c1_900_dn find v(coarse_c1_900) at=108n
.meas tran coarse_c1_900_end find v(coarse_c1_900) at=158n
.meas tran coarse_c1_1300_quiet find v(coarse_c1_1300) at=18n
.meas tran coarse_c1_1300_up find v(coarse_c1_1300) at=58n
.meas tran coarse_c1_1300_dn find v(coarse_c1_1300) at=108n
.meas tran coarse_c1_1300_end find v(coarse_c1_1300) at=158n
.meas tran coarse_c2_500_quiet find v(coarse_c2_500) at=18n
.meas tran coarse_c2_500_up find v(coarse_c2_500) at=58n
.meas tran coarse_c2_500_dn find v(coarse_c2_500) at=108n
.meas tran coarse_c2_500_end find v(coarse_c2_500) at=158n
.meas tran coarse_c2_900_quiet find v(coarse_c2_900) at=18n
.meas tran coarse_c2_900_up find v(coarse_c2_900) at=58n
.meas tran coarse_c2_900_dn find v(coarse_c2_900) at=108n
.meas tran coarse_c2_900_end find v(coarse_c2_900) at=158n
.meas tran coarse_c2_1300_quiet find v(coarse_c2_1300) at=18n
.meas tran coarse_c2_1300_up find v(coarse_c2_1300) at=58n
.meas tran coarse_c2_1300_dn find v(coarse_c2_1300) at=108n
.meas tran coarse_c2_1300_end find v(coarse_c2_1300) at=158n
.meas tran coarse_c3_500_quiet find v(coarse_c3_500) at=18n
.meas tran coarse_c3_500_up find v(coarse_c3_500) at=58n
.meas tran coarse_c3_500_dn find v(coarse_c3_500) at=108n
.meas tran coarse_c3_500_end find v(coarse_c3_500) at=158n
.meas tran coarse_c3_900_quiet find v(coarse_c3_900) at=18n
.meas tran coarse_c3_900_up find v(coarse_c3_900) at=58n
.meas tran coarse_c3_900_dn find v(coarse_c3_900) at=108n
.meas tran coarse_c3_900_end find v(coarse_c3_900) at=158n
.meas tran coarse_c3_1300_quiet find v(coarse_c3_1300) at=18n
.meas tran coarse_c3_1300_up find v(coarse_c3_1300) at=58n
.meas tran coarse_c3_1300_dn find v(coarse_c3_1300) at=108n
.meas tran coarse_c3_1300_end find v(coarse_c3_1300) at=158n
.meas tran fine_off_quiet find v(fine_off) at=18n
.meas tran fine_off_up find v(fine_off) at=58n
.meas tran fine_off_dn find v(fine_off) at=108n
.meas tran fine_off_end find v(fine_off) at=158n
.meas tran coarse_off_quiet find v(coarse_off) at=18n
.meas tran coarse_off_up find v(coarse_off) at=58n
.meas tran coarse_off_dn find v(coarse_off) at=108n
.meas tran coarse_off_end find v(coarse_off) at=158n

* Currents less the idle drift of each copy, in uA
.meas tran fine_up_c0_500_ua param='50p*((fine_c0_500_dn-fine_c0_500_up)-(fine_c0_500_up-fine_c0_500_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c0_500_ua param='-50p*((fine_c0_500_end-fine_c0_500_dn)-(fine_c0_500_up-fine_c0_500_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c0_900_ua param='50p*((fine_c0_900_dn-fine_c0_900_up)-(fine_c0_900_up-fine_c0_900_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c0_900_ua param='-50p*((fine_c0_900_end-fine_c0_900_dn)-(fine_c0_900_up-fine_c0_900_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c0_1300_ua param='50p*((fine_c0_1300_dn-fine_c0_1300_up)-(fine_c0_1300_up-fine_c0_1300_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c0_1300_ua param='-50p*((fine_c0_1300_end-fine_c0_1300_dn)-(fine_c0_1300_up-fine_c0_1300_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c1_500_ua param='50p*((fine_c1_500_dn-fine_c1_500_up)-(fine_c1_500_up-fine_c1_500_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c1_500_ua param='-50p*((fine_c1_500_end-fine_c1_500_dn)-(fine_c1_500_up-fine_c1_500_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c1_900_ua param='50p*((fine_c1_900_dn-fine_c1_900_up)-(fine_c1_900_up-fine_c1_900_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c1_900_ua param='-50p*((fine_c1_900_end-fine_c1_900_dn)-(fine_c1_900_up-fine_c1_900_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c1_1300_ua param='50p*((fine_c1_1300_dn-fine_c1_1300_up)-(fine_c1_1300_up-fine_c1_1300_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c1_1300_ua param='-50p*((fine_c1_1300_end-fine_c1_1300_dn)-(fine_c1_1300_up-fine_c1_1300_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c2_500_ua param='50p*((fine_c2_500_dn-fine_c2_500_up)-(fine_c2_500_up-fine_c2_500_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c2_500_ua param='-50p*((fine_c2_500_end-fine_c2_500_dn)-(fine_c2_500_up-fine_c2_500_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c2_900_ua param='50p*((fine_c2_900_dn-fine_c2_900_up)-(fine_c2_900_up-fine_c2_900_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c2_900_ua param='-50p*((fine_c2_900_end-fine_c2_900_dn)-(fine_c2_900_up-fine_c2_900_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c2_1300_ua param='50p*((fine_c2_1300_dn-fine_c2_1300_up)-(fine_c2_1300_up-fine_c2_1300_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c2_1300_ua param='-50p*((fine_c2_1300_end-fine_c2_1300_dn)-(fine_c2_1300_up-fine_c2_1300_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c3_500_ua param='50p*((fine_c3_500_dn-fine_c3_500_up)-(fine_c3_500_up-fine_c3_500_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c3_500_ua param='-50p*((fine_c3_500_end-fine_c3_500_dn)-(fine_c3_500_up-fine_c3_500_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c3_900_ua param='50p*((fine_c3_900_dn-fine_c3_900_up)-(fine_c3_900_up-fine_c3_900_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c3_900_ua param='-50p*((fine_c3_900_end-fine_c3_900_dn)-(fine_c3_900_up-fine_c3_900_quiet)*50/40)/20n*1e6'
.meas tran fine_up_c3_1300_ua param='50p*((fine_c3_1300_dn-fine_c3_1300_up)-(fine_c3_1300_up-fine_c3_1300_quiet)*50/40)/20n*1e6'
.meas tran fine_dn_c3_1300_ua param='-50p*((fine_c3_1300_end-fine_c3_1300_dn)-(fine_c3_1300_up-fine_c3_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c0_500_ua param='50p*((coarse_c0_500_dn-coarse_c0_500_up)-(coarse_c0_500_up-coarse_c0_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c0_500_ua param='-50p*((coarse_c0_500_end-coarse_c0_500_dn)-(coarse_c0_500_up-coarse_c0_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c0_900_ua param='50p*((coarse_c0_900_dn-coarse_c0_900_up)-(coarse_c0_900_up-coarse_c0_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c0_900_ua param='-50p*((coarse_c0_900_end-coarse_c0_900_dn)-(coarse_c0_900_up-coarse_c0_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c0_1300_ua param='50p*((coarse_c0_1300_dn-coarse_c0_1300_up)-(coarse_c0_1300_up-coarse_c0_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c0_1300_ua param='-50p*((coarse_c0_1300_end-coarse_c0_1300_dn)-(coarse_c0_1300_up-coarse_c0_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c1_500_ua param='50p*((coarse_c1_500_dn-coarse_c1_500_up)-(coarse_c1_500_up-coarse_c1_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c1_500_ua param='-50p*((coarse_c1_500_end-coarse_c1_500_dn)-(coarse_c1_500_up-coarse_c1_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c1_900_ua param='50p*((coarse_c1_900_dn-coarse_c1_900_up)-(coarse_c1_900_up-coarse_c1_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c1_900_ua param='-50p*((coarse_c1_900_end-coarse_c1_900_dn)-(coarse_c1_900_up-coarse_c1_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c1_1300_ua param='50p*((coarse_c1_1300_dn-coarse_c1_1300_up)-(coarse_c1_1300_up-coarse_c1_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c1_1300_ua param='-50p*((coarse_c1_1300_end-coarse_c1_1300_dn)-(coarse_c1_1300_up-coarse_c1_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c2_500_ua param='50p*((coarse_c2_500_dn-coarse_c2_500_up)-(coarse_c2_500_up-coarse_c2_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c2_500_ua param='-50p*((coarse_c2_500_end-coarse_c2_500_dn)-(coarse_c2_500_up-coarse_c2_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c2_900_ua param='50p*((coarse_c2_900_dn-coarse_c2_900_up)-(coarse_c2_900_up-coarse_c2_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c2_900_ua param='-50p*((coarse_c2_900_end-coarse_c2_900_dn)-(coarse_c2_900_up-coarse_c2_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c2_1300_ua param='50p*((coarse_c2_1300_dn-coarse_c2_1300_up)-(coarse_c2_1300_up-coarse_c2_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c2_1300_ua param='-50p*((coarse_c2_1300_end-coarse_c2_1300_dn)-(coarse_c2_1300_up-coarse_c2_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c3_500_ua param='50p*((coarse_c3_500_dn-coarse_c3_500_up)-(coarse_c3_500_up-coarse_c3_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c3_500_ua param='-50p*((coarse_c3_500_end-coarse_c3_500_dn)-(coarse_c3_500_up-coarse_c3_500_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c3_900_ua param='50p*((coarse_c3_900_dn-coarse_c3_900_up)-(coarse_c3_900_up-coarse_c3_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c3_900_ua param='-50p*((coarse_c3_900_end-coarse_c3_900_dn)-(coarse_c3_900_up-coarse_c3_900_quiet)*50/40)/20n*1e6'
.meas tran coarse_up_c3_1300_ua param='50p*((coarse_c3_1300_dn-coarse_c3_1300_up)-(coarse_c3_1300_up-coarse_c3_1300_quiet)*50/40)/20n*1e6'
.meas tran coarse_dn_c3_1300_ua param='-50p*((coarse_c3_1300_end-coarse_c3_1300_dn)-(coarse_c3_1300_up-coarse_c3_1300_quiet)*50/40)/20n*1e6'

* Code 01 at mid-rail
.meas tran fine_up_ua param='fine_up_c1_900_ua'
.meas tran fine_dn_ua param='fine_dn_c1_900_ua'
.meas tran coarse_up_ua param='coarse_up_c1_900_ua'
.meas tran coarse_dn_ua param='coarse_dn_c1_900_ua'

* Pumps held off, from the larger step over either train
.meas tran fine_off_ua param='50p*max(abs(fine_off_dn-fine_off_up),abs(fine_off_end-fine_off_dn))/20n*1e6'
.meas tran coarse_off_ua param='50p*max(abs(coarse_off_dn-coarse_off_up),abs(coarse_off_end-coarse_off_dn))/20n*1e6'

* Idle fine pump at code 01 and mid-rail, positive where it sinks from vctrl
.meas tran fine_leak_ua param='-50p*(fine_c1_900_up-fine_c1_900_quiet)/40n*1e6'

* R1 and Icp R1
.meas tran r1_top_v find v(r1_top) at=15n
.meas tran r1_zero_v find v(xfilter.zero) at=15n
.meas tran r1_amps find i(vr1) at=15n
.meas tran r1_kohm param='(r1_top_v-r1_zero_v)/abs(r1_amps)/1e3'
.meas tran icp_r1_v param='(fine_up_ua+fine_dn_ua)/2*r1_kohm*1e-3'

.end
