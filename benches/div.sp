* Divider highest working clock

* Supply and static levels
vsupply vdd 0 {vdd}
vlow low_in 0 0
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* Sweep settings, changed by the control block
.param ratio_bit0=0 ratio_bit1=0 period=2.5n

* Ratio code through buffers
vsel0 sel0_in 0 {ratio_bit0*vdd}
vsel1 sel1_in 0 {ratio_bit1*vdd}
xsel0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2

* Clock with 100 ps edges through a buffer of about the converter's drive
vclk clk_in 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* Dividers on the loads that pll_core gives them
xdiv678 vdd 0 clk sel0 sel1 fb div678
xdiv4 vdd 0 fb fb4 div4
xpfdseq vdd 0 low fb upc dnc pfd_seq
xpfdpre vdd 0 low fb upf upfb dnf dnfb pfd_pre
* divider clock 50 um, feedback 200 um, fb4 200 um
xwclk clk 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwfb fb 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xwfb4 fb4 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* synchroniser flop of the logic on fb4
xsync low fb4 0 0 vdd vdd synced sky130_fd_sc_hd__dfxtp_1

* Clock sweep at each ratio
* Codes 00, 01 and 1x give 6, 7 and 8. Each run lasts 14 output periods and
* writes div_nN_K.txt, which the post script checks edge by edge. The sweep
* runs 400 and 700 MHz, then rises from 1 GHz in 20% steps until the
* divider misses or the clock would pass 3 GHz, and from the last working clock
* in 5% steps until it misses again, or up to 3.6 GHz. The coarse steps stop at
* 3 GHz because the edge-by-edge check of the post script can find a miss there
* that this count does not see. A miss here is a count of edges after start-up
* that differs from the ratio's by a whole output period. Above about 3.2 GHz
* at tt the buffer no longer gives a full-swing clock, which the post script
* counts as a miss, so a figure there is the bench's limit.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
foreach ratio 6 7 8
  if $ratio = 6
    alterparam ratio_bit0=0
    alterparam ratio_bit1=0
  end
  if $ratio = 7
    alterparam ratio_bit0=1
    alterparam ratio_bit1=0
  end
  if $ratio = 8
    alterparam ratio_bit0=0
    alterparam ratio_bit1=1
  end
  let index = 0
  let frequency = 400e6
  let factor = 1.2
  let working = 0
  while frequency < 3.6e9
    let clock_period = 1/frequency
    alterparam period=$&clock_period
    reset
    let step = clock_period/20
    let stop = clock_period*(14*$ratio+2)
    let largest = clock_period/10
    tran $&step $&stop 0 $&largest
    set file = div_n{$ratio}_{$&index}.txt
    wrdata $file v(clk_in) v(clk) v(fb) v(fb4)

    * count edges after two output periods
    let half = mean(v(vdd))/2
    let points = length(time)
    let late = time[1,points-1] gt clock_period*(2*$ratio+1)
    let clock_high = v(clk) gt half
    let divided_high = v(fb) gt half
    let quarter_high = v(fb4) gt half
    let clock_edges = mean(late*(clock_high[1,points-1] gt clock_high[0,points-2]))*(points-1)
    let divided_edges = mean(late*(divided_high[1,points-1] gt divided_high[0,points-2]))*(points-1)
    let quarter_edges = mean(late*(quarter_high[1,points-1] gt quarter_high[0,points-2]))*(points-1)
    let missed = abs(clock_edges-divided_edges*$ratio) gt $ratio
    let missed = missed or (abs(divided_edges-4*quarter_edges) gt 4) or (divided_edges lt 7)
    echo counted ratio $ratio at $&frequency Hz: $&clock_edges clocks $&divided_edges outputs $&quarter_edges quarters

    * step up, or go back to the last working clock in fine steps
    let index = index + 1
    if missed
      if (factor gt 1.1) and (working gt 0)
        let factor = 1.05
        let frequency = working*factor
      else
        break
      end
    else
      let working = frequency
      let frequency = frequency*factor
      if (factor gt 1.1) and (frequency lt 1e9)
        let frequency = working + 300e6
      end
      if (factor gt 1.1) and (frequency gt 3e9)
        let factor = 1.05
        let frequency = working*factor
      end
    end
  end
end
.endc
.end
