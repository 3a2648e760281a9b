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

* Reference on time, feedback at 0 ps for six cycles, then two cycles at each
* offset from -200 to +200 ps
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
+ 269.95n 0 270.05n {vdd} 274.95n {vdd} 275.05n 0
+ 279.95n 0 280.05n {vdd} 284.95n {vdd} 285.05n 0
+ 289.95n 0 290.05n {vdd} 294.95n {vdd} 295.05n 0
+ 299.95n 0 300.05n {vdd} 304.95n {vdd} 305.05n 0
+ 309.95n 0 310.05n {vdd} 314.95n {vdd} 315.05n 0
+ 319.95n 0 320.05n {vdd} 324.95n {vdd} 325.05n 0
+ 329.95n 0 330.05n {vdd} 334.95n {vdd} 335.05n 0
+ 339.95n 0 340.05n {vdd} 344.95n {vdd} 345.05n 0
+ 349.95n 0 350.05n {vdd} 354.95n {vdd} 355.05n 0
+ 359.95n 0 360.05n {vdd} 364.95n {vdd} 365.05n 0
+ 369.95n 0 370.05n {vdd} 374.95n {vdd} 375.05n 0
+ 379.95n 0 380.05n {vdd} 384.95n {vdd} 385.05n 0
+ 389.95n 0 390.05n {vdd} 394.95n {vdd} 395.05n 0
+ 399.95n 0 400.05n {vdd} 404.95n {vdd} 405.05n 0
+ 409.95n 0 410.05n {vdd} 414.95n {vdd} 415.05n 0
+ 419.95n 0 420.05n {vdd} 424.95n {vdd} 425.05n 0
+ 429.95n 0 430.05n {vdd} 434.95n {vdd} 435.05n 0
+ 439.95n 0 440.05n {vdd} 444.95n {vdd} 445.05n 0
+ 449.95n 0 450.05n {vdd} 454.95n {vdd} 455.05n 0
+ 459.95n 0 460.05n {vdd} 464.95n {vdd} 465.05n 0
+ 469.95n 0 470.05n {vdd} 474.95n {vdd} 475.05n 0
+ 479.95n 0 480.05n {vdd} 484.95n {vdd} 485.05n 0
+ 489.95n 0 490.05n {vdd} 494.95n {vdd} 495.05n 0
+ 499.95n 0 500.05n {vdd} 504.95n {vdd} 505.05n 0
+ 509.95n 0 510.05n {vdd} 514.95n {vdd} 515.05n 0
+ 519.95n 0 520.05n {vdd} 524.95n {vdd} 525.05n 0
+ 529.95n 0 530.05n {vdd} 534.95n {vdd} 535.05n 0
+ 539.95n 0 540.05n {vdd} 544.95n {vdd} 545.05n 0
+ 549.95n 0 550.05n {vdd} 554.95n {vdd} 555.05n 0
+ 559.95n 0 560.05n {vdd} 564.95n {vdd} 565.05n 0)
vfb fb_in 0 pwl(0 0
+ 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0
+ 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+ 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0
+ 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0
+ 69.75n 0 69.85n {vdd} 74.75n {vdd} 74.85n 0
+ 79.75n 0 79.85n {vdd} 84.75n {vdd} 84.85n 0
+ 89.79n 0 89.89n {vdd} 94.79n {vdd} 94.89n 0
+ 99.79n 0 99.89n {vdd} 104.79n {vdd} 104.89n 0
+ 109.83n 0 109.93n {vdd} 114.83n {vdd} 114.93n 0
+ 119.83n 0 119.93n {vdd} 124.83n {vdd} 124.93n 0
+ 129.85n 0 129.95n {vdd} 134.85n {vdd} 134.95n 0
+ 139.85n 0 139.95n {vdd} 144.85n {vdd} 144.95n 0
+ 149.87n 0 149.97n {vdd} 154.87n {vdd} 154.97n 0
+ 159.87n 0 159.97n {vdd} 164.87n {vdd} 164.97n 0
+ 169.89n 0 169.99n {vdd} 174.89n {vdd} 174.99n 0
+ 179.89n 0 179.99n {vdd} 184.89n {vdd} 184.99n 0
+ 189.91n 0 190.01n {vdd} 194.91n {vdd} 195.01n 0
+ 199.91n 0 200.01n {vdd} 204.91n {vdd} 205.01n 0
+ 209.92n 0 210.02n {vdd} 214.92n {vdd} 215.02n 0
+ 219.92n 0 220.02n {vdd} 224.92n {vdd} 225.02n 0
+ 229.93n 0 230.03n {vdd} 234.93n {vdd} 235.03n 0
+ 239.93n 0 240.03n {vdd} 244.93n {vdd} 245.03n 0
+ 249.935n 0 250.035n {vdd} 254.935n {vdd} 255.035n 0
+ 259.935n 0 260.035n {vdd} 264.935n {vdd} 265.035n 0
+ 269.94n 0 270.04n {vdd} 274.94n {vdd} 275.04n 0
+ 279.94n 0 280.04n {vdd} 284.94n {vdd} 285.04n 0
+ 289.945n 0 290.045n {vdd} 294.945n {vdd} 295.045n 0
+ 299.945n 0 300.045n {vdd} 304.945n {vdd} 305.045n 0
+ 309.95n 0 310.05n {vdd} 314.95n {vdd} 315.05n 0
+ 319.95n 0 320.05n {vdd} 324.95n {vdd} 325.05n 0
+ 329.955n 0 330.055n {vdd} 334.955n {vdd} 335.055n 0
+ 339.955n 0 340.055n {vdd} 344.955n {vdd} 345.055n 0
+ 349.96n 0 350.06n {vdd} 354.96n {vdd} 355.06n 0
+ 359.96n 0 360.06n {vdd} 364.96n {vdd} 365.06n 0
+ 369.965n 0 370.065n {vdd} 374.965n {vdd} 375.065n 0
+ 379.965n 0 380.065n {vdd} 384.965n {vdd} 385.065n 0
+ 389.97n 0 390.07n {vdd} 394.97n {vdd} 395.07n 0
+ 399.97n 0 400.07n {vdd} 404.97n {vdd} 405.07n 0
+ 409.98n 0 410.08n {vdd} 414.98n {vdd} 415.08n 0
+ 419.98n 0 420.08n {vdd} 424.98n {vdd} 425.08n 0
+ 429.99n 0 430.09n {vdd} 434.99n {vdd} 435.09n 0
+ 439.99n 0 440.09n {vdd} 444.99n {vdd} 445.09n 0
+ 450.01n 0 450.11n {vdd} 455.01n {vdd} 455.11n 0
+ 460.01n 0 460.11n {vdd} 465.01n {vdd} 465.11n 0
+ 470.03n 0 470.13n {vdd} 475.03n {vdd} 475.13n 0
+ 480.03n 0 480.13n {vdd} 485.03n {vdd} 485.13n 0
+ 490.05n 0 490.15n {vdd} 495.05n {vdd} 495.15n 0
+ 500.05n 0 500.15n {vdd} 505.05n {vdd} 505.15n 0
+ 510.07n 0 510.17n {vdd} 515.07n {vdd} 515.17n 0
+ 520.07n 0 520.17n {vdd} 525.07n {vdd} 525.17n 0
+ 530.11n 0 530.21n {vdd} 535.11n {vdd} 535.21n 0
+ 540.11n 0 540.21n {vdd} 545.11n {vdd} 545.21n 0
+ 550.15n 0 550.25n {vdd} 555.15n {vdd} 555.25n 0
+ 560.15n 0 560.25n {vdd} 565.15n {vdd} 565.25n 0)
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
tran 5p 566n 0 10p
wrdata pfd.txt i(vsense) v(upf) v(upfb) v(dnf) v(dnfb) v(upc) v(dnc) v(ref) v(fb)
.endc
.end
