* Range detector thresholds

* Supply and bias
vsupply vdd 0 {vdd}
vlow low_in 0 0
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbias vdd 0 low nbias pbias ncp pcp bias_gen
* Start the reference near its point, since gmin stepping can settle it off
.nodeset v(pcp)={vdd-1.15} v(ncp)=0.65 v(nbias)=0.78

* Duty steps
* Each step holds for 600 ns. The detector's RC is 119 to 205 ns over the
* corners (range_tau_ns of the model bench in CI at commit 03c052d, schematic), so
* a step lasts at least 2.9 time constants and leaves under e^-2.9 of its own
* size on the filtered node. The residues of all earlier steps add up to
* e^-2.9 / (1 - e^-2.9), under 6% of one 1% step, far below the sweep's
* resolution. Each sweep starts four steps or more before the threshold it
* reads (19.5% and 34.5% in that run), by when the jump from the phase before
* has decayed to under 0.001% of duty.

* upc: 5% duty under preset for 600 ns, then down from 24% to 15% in 1% steps.
* Each pulse source gives the pulses of one step, and the sources are in series.
vupc_0 upc_in upc_s1 pulse(0 {vdd} 0n 100p 100p 0.4n 10n 60)
vupc_1 upc_s1 upc_s2 pulse(0 {vdd} 600n 100p 100p 2.3n 10n 60)
vupc_2 upc_s2 upc_s3 pulse(0 {vdd} 1200n 100p 100p 2.2n 10n 60)
vupc_3 upc_s3 upc_s4 pulse(0 {vdd} 1800n 100p 100p 2.1n 10n 60)
vupc_4 upc_s4 upc_s5 pulse(0 {vdd} 2400n 100p 100p 2n 10n 60)
vupc_5 upc_s5 upc_s6 pulse(0 {vdd} 3000n 100p 100p 1.9n 10n 60)
vupc_6 upc_s6 upc_s7 pulse(0 {vdd} 3600n 100p 100p 1.8n 10n 60)
vupc_7 upc_s7 upc_s8 pulse(0 {vdd} 4200n 100p 100p 1.7n 10n 60)
vupc_8 upc_s8 upc_s9 pulse(0 {vdd} 4800n 100p 100p 1.6n 10n 60)
vupc_9 upc_s9 upc_s10 pulse(0 {vdd} 5400n 100p 100p 1.5n 10n 60)
vupc_10 upc_s10 upc_s11 pulse(0 {vdd} 6000n 100p 100p 1.4n 10n 60)
* dnc: up from 30% to 39% in 1% steps, then 50% for the ripple
vdnc_0 dnc_in dnc_s1 pulse(0 {vdd} 6600n 100p 100p 2.9n 10n 60)
vdnc_1 dnc_s1 dnc_s2 pulse(0 {vdd} 7200n 100p 100p 3n 10n 60)
vdnc_2 dnc_s2 dnc_s3 pulse(0 {vdd} 7800n 100p 100p 3.1n 10n 60)
vdnc_3 dnc_s3 dnc_s4 pulse(0 {vdd} 8400n 100p 100p 3.2n 10n 60)
vdnc_4 dnc_s4 dnc_s5 pulse(0 {vdd} 9000n 100p 100p 3.3n 10n 60)
vdnc_5 dnc_s5 dnc_s6 pulse(0 {vdd} 9600n 100p 100p 3.4n 10n 60)
vdnc_6 dnc_s6 dnc_s7 pulse(0 {vdd} 10200n 100p 100p 3.5n 10n 60)
vdnc_7 dnc_s7 dnc_s8 pulse(0 {vdd} 10800n 100p 100p 3.6n 10n 60)
vdnc_8 dnc_s8 dnc_s9 pulse(0 {vdd} 11400n 100p 100p 3.7n 10n 60)
vdnc_9 dnc_s9 dnc_s10 pulse(0 {vdd} 12000n 100p 100p 3.8n 10n 60)
vdnc_10 dnc_s10 dnc_s11 pulse(0 {vdd} 12600n 100p 100p 4.9n 10n 100)

* Divided mode from 13600 ns, one pulse every 40 ns as the divided detector gives
* upc: 6% for 1800 ns, which leaves under 0.01% of duty of the 50% phase before,
* then down to 4% in 0.25% steps of 600 ns
vupc4_0 upc_s11 upc4_s1 pulse(0 {vdd} 13600n 100p 100p 2.3n 40n 45)
vupc4_1 upc4_s1 upc4_s2 pulse(0 {vdd} 15400n 100p 100p 2.2n 40n 15)
vupc4_2 upc4_s2 upc4_s3 pulse(0 {vdd} 16000n 100p 100p 2.1n 40n 15)
vupc4_3 upc4_s3 upc4_s4 pulse(0 {vdd} 16600n 100p 100p 2.0n 40n 15)
vupc4_4 upc4_s4 upc4_s5 pulse(0 {vdd} 17200n 100p 100p 1.9n 40n 15)
vupc4_5 upc4_s5 upc4_s6 pulse(0 {vdd} 17800n 100p 100p 1.8n 40n 15)
vupc4_6 upc4_s6 upc4_s7 pulse(0 {vdd} 18400n 100p 100p 1.7n 40n 15)
vupc4_7 upc4_s7 upc4_s8 pulse(0 {vdd} 19000n 100p 100p 1.6n 40n 15)
vupc4_8 upc4_s8 0 pulse(0 {vdd} 19600n 100p 100p 1.5n 40n 15)
* dnc: up from 7.5% to 9.75% in 0.25% steps of 600 ns
vdnc4_0 dnc_s11 dnc4_s1 pulse(0 {vdd} 20200n 100p 100p 2.9n 40n 15)
vdnc4_1 dnc4_s1 dnc4_s2 pulse(0 {vdd} 20800n 100p 100p 3.0n 40n 15)
vdnc4_2 dnc4_s2 dnc4_s3 pulse(0 {vdd} 21400n 100p 100p 3.1n 40n 15)
vdnc4_3 dnc4_s3 dnc4_s4 pulse(0 {vdd} 22000n 100p 100p 3.2n 40n 15)
vdnc4_4 dnc4_s4 dnc4_s5 pulse(0 {vdd} 22600n 100p 100p 3.3n 40n 15)
vdnc4_5 dnc4_s5 dnc4_s6 pulse(0 {vdd} 23200n 100p 100p 3.4n 40n 15)
vdnc4_6 dnc4_s6 dnc4_s7 pulse(0 {vdd} 23800n 100p 100p 3.5n 40n 15)
vdnc4_7 dnc4_s7 dnc4_s8 pulse(0 {vdd} 24400n 100p 100p 3.6n 40n 15)
vdnc4_8 dnc4_s8 dnc4_s9 pulse(0 {vdd} 25000n 100p 100p 3.7n 40n 15)
vdnc4_9 dnc4_s9 0 pulse(0 {vdd} 25600n 100p 100p 3.8n 40n 15)

* Preset released at 600 ns
vpreset preset_in 0 pwl(0 {vdd} 599.8n {vdd} 599.9n 0)

* Divided mode selected at 13600 ns
vacq4 acq4_in 0 pwl(0 0 13599.9n 0 13600n {vdd})

* Inputs through buffers
xupc upc_in 0 0 vdd vdd upc sky130_fd_sc_hd__buf_2
xdnc dnc_in 0 0 vdd vdd dnc sky130_fd_sc_hd__buf_2
xpreset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xacq4 acq4_in 0 0 vdd vdd acq4 sky130_fd_sc_hd__buf_2

* Detector with pump and logic inputs as load
xrange vdd 0 nbias preset acq4 upc dnc lc lcb range_det
xload_lc1 lc 0 0 vdd vdd lc_load1 sky130_fd_sc_hd__inv_1
xload_lc2 lc 0 0 vdd vdd lc_load2 sky130_fd_sc_hd__inv_1
xload_lcb1 lcb 0 0 vdd vdd lcb_load1 sky130_fd_sc_hd__inv_1
xload_lcb2 lcb 0 0 vdd vdd lcb_load2 sky130_fd_sc_hd__inv_1

* Run
.options method=trap itl1=400
.tran 1n 26200n
.save v(lc) v(xrange.filtered) v(xrange.sense) v(xrange.thr_low) v(xrange.thr_high)

* lc held low under preset
.meas tran preset_lc_max max v(lc) from=200n to=599.8n

* Ripple at 50% duty, where it is largest
.meas tran ripple_high max v(xrange.filtered) from=13500n to=13599.9n
.meas tran ripple_low min v(xrange.filtered) from=13500n to=13599.9n
.meas tran ripple_mv param='(ripple_high-ripple_low)*1e3'

* lc at the end of each step, named by duty
.meas tran lc_down_24 find v(lc) at=1199.9n
.meas tran lc_down_23 find v(lc) at=1799.9n
.meas tran lc_down_22 find v(lc) at=2399.9n
.meas tran lc_down_21 find v(lc) at=2999.9n
.meas tran lc_down_20 find v(lc) at=3599.9n
.meas tran lc_down_19 find v(lc) at=4199.9n
.meas tran lc_down_18 find v(lc) at=4799.9n
.meas tran lc_down_17 find v(lc) at=5399.9n
.meas tran lc_down_16 find v(lc) at=5999.9n
.meas tran lc_down_15 find v(lc) at=6599.9n
.meas tran lc_up_30 find v(lc) at=7199.9n
.meas tran lc_up_31 find v(lc) at=7799.9n
.meas tran lc_up_32 find v(lc) at=8399.9n
.meas tran lc_up_33 find v(lc) at=8999.9n
.meas tran lc_up_34 find v(lc) at=9599.9n
.meas tran lc_up_35 find v(lc) at=10199.9n
.meas tran lc_up_36 find v(lc) at=10799.9n
.meas tran lc_up_37 find v(lc) at=11399.9n
.meas tran lc_up_38 find v(lc) at=11999.9n
.meas tran lc_up_39 find v(lc) at=12599.9n
* Divided mode: taps, ripple at the comparator above the exit duty, and lc at the
* end of each step, named by duty in hundredths of a percent
.meas tran tap_low_acq4 find v(xrange.thr_low) at=14000n
.meas tran tap_high_acq4 find v(xrange.thr_high) at=14000n
.meas tran hysteresis_acq4_mv param='(tap_high_acq4-tap_low_acq4)*1e3'
.meas tran ripple_acq4_high max v(xrange.sense) from=26100n to=26199.9n
.meas tran ripple_acq4_low min v(xrange.sense) from=26100n to=26199.9n
.meas tran ripple_acq4_mv param='(ripple_acq4_high-ripple_acq4_low)*1e3'
.meas tran lc_acq4_down_600 find v(lc) at=15399.9n
.meas tran lc_acq4_down_575 find v(lc) at=15999.9n
.meas tran lc_acq4_down_550 find v(lc) at=16599.9n
.meas tran lc_acq4_down_525 find v(lc) at=17199.9n
.meas tran lc_acq4_down_500 find v(lc) at=17799.9n
.meas tran lc_acq4_down_475 find v(lc) at=18399.9n
.meas tran lc_acq4_down_450 find v(lc) at=18999.9n
.meas tran lc_acq4_down_425 find v(lc) at=19599.9n
.meas tran lc_acq4_down_400 find v(lc) at=20199.9n
.meas tran lc_acq4_up_750 find v(lc) at=20799.9n
.meas tran lc_acq4_up_775 find v(lc) at=21399.9n
.meas tran lc_acq4_up_800 find v(lc) at=21999.9n
.meas tran lc_acq4_up_825 find v(lc) at=22599.9n
.meas tran lc_acq4_up_850 find v(lc) at=23199.9n
.meas tran lc_acq4_up_875 find v(lc) at=23799.9n
.meas tran lc_acq4_up_900 find v(lc) at=24399.9n
.meas tran lc_acq4_up_925 find v(lc) at=24999.9n
.meas tran lc_acq4_up_950 find v(lc) at=25599.9n
.meas tran lc_acq4_up_975 find v(lc) at=26199.9n
.end
