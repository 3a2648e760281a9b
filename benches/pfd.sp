* Phase detector dead zone and pulses

* Supply and static levels
vsupply vdd 0 {vdd}
vlow low_in 0 0
vhigh high_in 0 {vdd}
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* Pump reference
xbias vdd 0 low nbias pbias ncp pcp bias_gen
* Start the reference near its point, since gmin stepping can settle its
* xhigh_po chain at tens of volts, where the kit model turns negative
.nodeset v(pcp)={vdd-1.15} v(ncp)=0.65 v(nbias)=0.78 v(xbias.xref)={vdd/2}
.nodeset v(xbias.rref1)={vdd/2*5/6} v(xbias.rref2)={vdd/2*4/6} v(xbias.rref3)={vdd/2*3/6} v(xbias.rref4)={vdd/2*2/6} v(xbias.rref5)={vdd/2*1/6}

* Reference on time, feedback at 0 ps for two cycles, then one cycle at each
* offset of the outer branches (100 ps and more either way) and one at 0 ps
* Only the first cycle after the operating point differs (fine pulse 167 ps
* against 154 ps at tt), so two lead cycles are enough. A cycle carries too
* little charge into the next to need a settling cycle at each offset: with
* two cycles at each offset, the first read within 0.3 ps of the second's
* dead-zone centre and within 0.4% of its gain at tt. The dead zone and the
* gain are fitted to the outer branches alone and the pulses are read at 0 ps,
* so no offset between is run.
vref ref_in 0 pwl(0 0
+ 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0
+ 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+ 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0
+ 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0
+ 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0
+ 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0
+ 89.95n 0 90.05n {vdd} 94.95n {vdd} 95.05n 0
+ 99.95n 0 100.05n {vdd} 104.95n {vdd} 105.05n 0
+ 109.95n 0 110.05n {vdd} 114.95n {vdd} 115.05n 0)
vfb fb_in 0 pwl(0 0
+ 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.75n 0 29.85n {vdd} 34.75n {vdd} 34.85n 0
+ 39.79n 0 39.89n {vdd} 44.79n {vdd} 44.89n 0
+ 49.83n 0 49.93n {vdd} 54.83n {vdd} 54.93n 0
+ 59.85n 0 59.95n {vdd} 64.85n {vdd} 64.95n 0
+ 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0
+ 80.05n 0 80.15n {vdd} 85.05n {vdd} 85.15n 0
+ 90.07n 0 90.17n {vdd} 95.07n {vdd} 95.17n 0
+ 100.11n 0 100.21n {vdd} 105.11n {vdd} 105.21n 0
+ 110.15n 0 110.25n {vdd} 115.15n {vdd} 115.25n 0)
xref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* Fine path into a filter-sized capacitor
xpre vdd 0 ref fb upf upfb dnf dnfb pfd_pre
xpump vdd 0 ncp pcp high low upf upfb dnf dnfb high low high vctrl cp_fine
vsense vctrl filter 0
xfilter filter 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
.ic v(filter)={vdd/2}

* Sequential detector on the inputs of the coarse pump and range detector
xseq vdd 0 ref fb upc dnc pfd_seq
xcoarse_up upc high high 0 0 vdd vdd coarse_upb sky130_fd_sc_hd__nand3_1
xcoarse_dn dnc high high 0 0 vdd vdd coarse_dnb sky130_fd_sc_hd__nand3_1
xrange upc dnc 0 0 vdd vdd pulses sky130_fd_sc_hd__or2_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* A 12.5 ps largest step moves every pulse width by under 0.5 ps and the gain
* by 0.3% from a 10 ps one at tt
tran 5p 116n 0 12.5p
wrdata pfd.txt i(vsense) v(upf) v(upfb) v(dnf) v(dnfb) v(upc) v(dnc) v(ref) v(fb)
rusage
.endc
.end
