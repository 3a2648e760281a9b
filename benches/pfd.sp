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
* offset from -200 to +200 ps
* Only the first cycle after the operating point differs (fine pulse 167 ps
* against 154 ps at tt), so two lead cycles are enough. A cycle carries too
* little charge into the next to need a settling cycle at each offset: with
* two cycles at each offset, the first read within 0.3 ps of the second's
* dead-zone centre and within 0.4% of its gain at tt.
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
+ 109.95n 0 110.05n {vdd} 114.95n {vdd} 115.05n 0
+ 119.95n 0 120.05n {vdd} 124.95n {vdd} 125.05n 0
+ 129.95n 0 130.05n {vdd} 134.95n {vdd} 135.05n 0
+ 139.95n 0 140.05n {vdd} 144.95n {vdd} 145.05n 0
+ 149.95n 0 150.05n {vdd} 154.95n {vdd} 155.05n 0
+ 159.95n 0 160.05n {vdd} 164.95n {vdd} 165.05n 0
+ 169.95n 0 170.05n {vdd} 174.95n {vdd} 175.05n 0
+ 179.95n 0 180.05n {vdd} 184.95n {vdd} 185.05n 0
+ 189.95n 0 190.05n {vdd} 194.95n {vdd} 195.05n 0
+ 199.95n 0 200.05n {vdd} 204.95n {vdd} 205.05n 0
+ 209.95n 0 210.05n {vdd} 214.95n {vdd} 215.05n 0
+ 219.95n 0 220.05n {vdd} 224.95n {vdd} 225.05n 0
+ 229.95n 0 230.05n {vdd} 234.95n {vdd} 235.05n 0
+ 239.95n 0 240.05n {vdd} 244.95n {vdd} 245.05n 0
+ 249.95n 0 250.05n {vdd} 254.95n {vdd} 255.05n 0
+ 259.95n 0 260.05n {vdd} 264.95n {vdd} 265.05n 0
+ 269.95n 0 270.05n {vdd} 274.95n {vdd} 275.05n 0)
vfb fb_in 0 pwl(0 0
+ 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.75n 0 29.85n {vdd} 34.75n {vdd} 34.85n 0
+ 39.79n 0 39.89n {vdd} 44.79n {vdd} 44.89n 0
+ 49.83n 0 49.93n {vdd} 54.83n {vdd} 54.93n 0
+ 59.85n 0 59.95n {vdd} 64.85n {vdd} 64.95n 0
+ 69.87n 0 69.97n {vdd} 74.87n {vdd} 74.97n 0
+ 79.89n 0 79.99n {vdd} 84.89n {vdd} 84.99n 0
+ 89.91n 0 90.01n {vdd} 94.91n {vdd} 95.01n 0
+ 99.92n 0 100.02n {vdd} 104.92n {vdd} 105.02n 0
+ 109.93n 0 110.03n {vdd} 114.93n {vdd} 115.03n 0
+ 119.935n 0 120.035n {vdd} 124.935n {vdd} 125.035n 0
+ 129.94n 0 130.04n {vdd} 134.94n {vdd} 135.04n 0
+ 139.945n 0 140.045n {vdd} 144.945n {vdd} 145.045n 0
+ 149.95n 0 150.05n {vdd} 154.95n {vdd} 155.05n 0
+ 159.955n 0 160.055n {vdd} 164.955n {vdd} 165.055n 0
+ 169.96n 0 170.06n {vdd} 174.96n {vdd} 175.06n 0
+ 179.965n 0 180.065n {vdd} 184.965n {vdd} 185.065n 0
+ 189.97n 0 190.07n {vdd} 194.97n {vdd} 195.07n 0
+ 199.98n 0 200.08n {vdd} 204.98n {vdd} 205.08n 0
+ 209.99n 0 210.09n {vdd} 214.99n {vdd} 215.09n 0
+ 220.01n 0 220.11n {vdd} 225.01n {vdd} 225.11n 0
+ 230.03n 0 230.13n {vdd} 235.03n {vdd} 235.13n 0
+ 240.05n 0 240.15n {vdd} 245.05n {vdd} 245.15n 0
+ 250.07n 0 250.17n {vdd} 255.07n {vdd} 255.17n 0
+ 260.11n 0 260.21n {vdd} 265.11n {vdd} 265.21n 0
+ 270.15n 0 270.25n {vdd} 275.15n {vdd} 275.25n 0)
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
tran 5p 276n 0 12.5p
wrdata pfd.txt i(vsense) v(upf) v(upfb) v(dnf) v(dnfb) v(upc) v(dnc) v(ref) v(fb)
rusage
.endc
.end
