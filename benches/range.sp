* Range detector thresholds

* Supply and bias
vsupply vdd 0 {vdd}
vlow low_in 0 0
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbias vdd 0 low nbias pbias ncp pcp bias_gen
* Start the reference near its point, since gmin stepping can settle it off
.nodeset v(pcp)={vdd-1.15} v(ncp)=0.65 v(nbias)=0.78

* Duty steps
* Each step holds for 1 us. The detector's RC is 100 to 200 ns, so a step
* lasts at least five time constants and leaves e^-5 of its own size on the
* filtered node. The residues of all earlier steps add up to
* e^-5 / (1 - e^-5), under 0.7% of one 1% step, far below the sweep's
* resolution.

* upc: 5% duty under preset for 1 us, then down from 26% to 12% in 1% steps.
* Each pulse source gives the pulses of one step, and the sources are in series.
vupc_0 upc_in upc_s1 pulse(0 {vdd} 0n 100p 100p 0.4n 10n 100)
vupc_1 upc_s1 upc_s2 pulse(0 {vdd} 1000n 100p 100p 2.5n 10n 100)
vupc_2 upc_s2 upc_s3 pulse(0 {vdd} 2000n 100p 100p 2.4n 10n 100)
vupc_3 upc_s3 upc_s4 pulse(0 {vdd} 3000n 100p 100p 2.3n 10n 100)
vupc_4 upc_s4 upc_s5 pulse(0 {vdd} 4000n 100p 100p 2.2n 10n 100)
vupc_5 upc_s5 upc_s6 pulse(0 {vdd} 5000n 100p 100p 2.1n 10n 100)
vupc_6 upc_s6 upc_s7 pulse(0 {vdd} 6000n 100p 100p 2n 10n 100)
vupc_7 upc_s7 upc_s8 pulse(0 {vdd} 7000n 100p 100p 1.9n 10n 100)
vupc_8 upc_s8 upc_s9 pulse(0 {vdd} 8000n 100p 100p 1.8n 10n 100)
vupc_9 upc_s9 upc_s10 pulse(0 {vdd} 9000n 100p 100p 1.7n 10n 100)
vupc_10 upc_s10 upc_s11 pulse(0 {vdd} 10000n 100p 100p 1.6n 10n 100)
vupc_11 upc_s11 upc_s12 pulse(0 {vdd} 11000n 100p 100p 1.5n 10n 100)
vupc_12 upc_s12 upc_s13 pulse(0 {vdd} 12000n 100p 100p 1.4n 10n 100)
vupc_13 upc_s13 upc_s14 pulse(0 {vdd} 13000n 100p 100p 1.3n 10n 100)
vupc_14 upc_s14 upc_s15 pulse(0 {vdd} 14000n 100p 100p 1.2n 10n 100)
vupc_15 upc_s15 0 pulse(0 {vdd} 15000n 100p 100p 1.1n 10n 100)
* dnc: up from 28% to 42% in 1% steps, then 50% for the ripple
vdnc_0 dnc_in dnc_s1 pulse(0 {vdd} 16000n 100p 100p 2.7n 10n 100)
vdnc_1 dnc_s1 dnc_s2 pulse(0 {vdd} 17000n 100p 100p 2.8n 10n 100)
vdnc_2 dnc_s2 dnc_s3 pulse(0 {vdd} 18000n 100p 100p 2.9n 10n 100)
vdnc_3 dnc_s3 dnc_s4 pulse(0 {vdd} 19000n 100p 100p 3n 10n 100)
vdnc_4 dnc_s4 dnc_s5 pulse(0 {vdd} 20000n 100p 100p 3.1n 10n 100)
vdnc_5 dnc_s5 dnc_s6 pulse(0 {vdd} 21000n 100p 100p 3.2n 10n 100)
vdnc_6 dnc_s6 dnc_s7 pulse(0 {vdd} 22000n 100p 100p 3.3n 10n 100)
vdnc_7 dnc_s7 dnc_s8 pulse(0 {vdd} 23000n 100p 100p 3.4n 10n 100)
vdnc_8 dnc_s8 dnc_s9 pulse(0 {vdd} 24000n 100p 100p 3.5n 10n 100)
vdnc_9 dnc_s9 dnc_s10 pulse(0 {vdd} 25000n 100p 100p 3.6n 10n 100)
vdnc_10 dnc_s10 dnc_s11 pulse(0 {vdd} 26000n 100p 100p 3.7n 10n 100)
vdnc_11 dnc_s11 dnc_s12 pulse(0 {vdd} 27000n 100p 100p 3.8n 10n 100)
vdnc_12 dnc_s12 dnc_s13 pulse(0 {vdd} 28000n 100p 100p 3.9n 10n 100)
vdnc_13 dnc_s13 dnc_s14 pulse(0 {vdd} 29000n 100p 100p 4n 10n 100)
vdnc_14 dnc_s14 dnc_s15 pulse(0 {vdd} 30000n 100p 100p 4.1n 10n 100)
vdnc_15 dnc_s15 0 pulse(0 {vdd} 31000n 100p 100p 4.9n 10n 100)

* Preset released at 1 us
vpreset preset_in 0 pwl(0 {vdd} 999.8n {vdd} 999.9n 0)

* Inputs through buffers
xupc upc_in 0 0 vdd vdd upc sky130_fd_sc_hd__buf_2
xdnc dnc_in 0 0 vdd vdd dnc sky130_fd_sc_hd__buf_2
xpreset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* Detector with pump and logic inputs as load
xrange vdd 0 nbias preset upc dnc lc lcb range_det
xload_lc1 lc 0 0 vdd vdd lc_load1 sky130_fd_sc_hd__inv_1
xload_lc2 lc 0 0 vdd vdd lc_load2 sky130_fd_sc_hd__inv_1
xload_lcb1 lcb 0 0 vdd vdd lcb_load1 sky130_fd_sc_hd__inv_1
xload_lcb2 lcb 0 0 vdd vdd lcb_load2 sky130_fd_sc_hd__inv_1

* Run
.options method=trap itl1=400
.tran 1n 32000n
.save v(lc) v(xrange.filtered)

* lc held low under preset
.meas tran preset_lc_max max v(lc) from=200n to=999.8n

* Ripple at 50% duty, where it is largest
.meas tran ripple_high max v(xrange.filtered) from=31900n to=31999.9n
.meas tran ripple_low min v(xrange.filtered) from=31900n to=31999.9n
.meas tran ripple_mv param='(ripple_high-ripple_low)*1e3'

* lc at the end of each step, named by duty
.meas tran lc_down_26 find v(lc) at=1999.9n
.meas tran lc_down_25 find v(lc) at=2999.9n
.meas tran lc_down_24 find v(lc) at=3999.9n
.meas tran lc_down_23 find v(lc) at=4999.9n
.meas tran lc_down_22 find v(lc) at=5999.9n
.meas tran lc_down_21 find v(lc) at=6999.9n
.meas tran lc_down_20 find v(lc) at=7999.9n
.meas tran lc_down_19 find v(lc) at=8999.9n
.meas tran lc_down_18 find v(lc) at=9999.9n
.meas tran lc_down_17 find v(lc) at=10999.9n
.meas tran lc_down_16 find v(lc) at=11999.9n
.meas tran lc_down_15 find v(lc) at=12999.9n
.meas tran lc_down_14 find v(lc) at=13999.9n
.meas tran lc_down_13 find v(lc) at=14999.9n
.meas tran lc_down_12 find v(lc) at=15999.9n
.meas tran lc_up_28 find v(lc) at=16999.9n
.meas tran lc_up_29 find v(lc) at=17999.9n
.meas tran lc_up_30 find v(lc) at=18999.9n
.meas tran lc_up_31 find v(lc) at=19999.9n
.meas tran lc_up_32 find v(lc) at=20999.9n
.meas tran lc_up_33 find v(lc) at=21999.9n
.meas tran lc_up_34 find v(lc) at=22999.9n
.meas tran lc_up_35 find v(lc) at=23999.9n
.meas tran lc_up_36 find v(lc) at=24999.9n
.meas tran lc_up_37 find v(lc) at=25999.9n
.meas tran lc_up_38 find v(lc) at=26999.9n
.meas tran lc_up_39 find v(lc) at=27999.9n
.meas tran lc_up_40 find v(lc) at=28999.9n
.meas tran lc_up_41 find v(lc) at=29999.9n
.meas tran lc_up_42 find v(lc) at=30999.9n
.end
