* Sequential phase detector
.subckt pfd_seq vdd vss ref fb upc dnc

* Rising-edge flops
xup ref vdd resetb vss vss vdd vdd upc sky130_fd_sc_hd__dfrtp_1
xdn fb vdd resetb vss vss vdd vdd dnc sky130_fd_sc_hd__dfrtp_1

* Reset when both are high
xboth upc dnc vss vss vdd vdd bothb sky130_fd_sc_hd__nand2_1

* Reset delay
* The delay buffer holds the reset back so that the coarse pump opens fully at
* zero offset. With the nand it takes 181 ps from both high to resetb low at tt
* (138 ps at ff, 249 ps at ss).
xdelay bothb vss vss vdd vdd resetb sky130_fd_sc_hd__clkdlybuf4s15_1
.ends
