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
* sequential detector behind its undivided mux input, as in pll_core
xmuxfb fb fb4 low 0 0 vdd vdd fbseq sky130_fd_sc_hd__mux2_1
xpfdseq vdd 0 low fbseq upc dnc pfd_seq
xpfdpre vdd 0 low fb upf upfb dnf dnfb pfd_pre
* divider clock 50 um, feedback 200 um, fb4 200 um
xwclk clk 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwfb fb 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xwfb4 fb4 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* fb4 to its mux, 50 um
xwfb4mux fb4 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
* synchroniser flop of the logic on fb4
xsync low fb4 0 0 vdd vdd synced sky130_fd_sc_hd__dfxtp_1

* Clock sweep at each ratio
* Codes 00, 01 and 1x give 6, 7 and 8. Each run lasts 14 output periods and
* writes div_nN_K.txt, which the post script checks edge by edge. The first
* ratio runs 400 MHz first, then every ratio bisects the grid of 1 GHz times
* 1.05^k, k = 0 to 26 (1 to 3.56 GHz), for the highest clock that counts
* right, so the last two probes are one 5% step apart. Grid point 27
* (3.73 GHz) is the bench's limit and never runs. The previous ratio's bracket
* is tried first, its lowest failing grid point and then its highest working
* one, since the ratios share one divider and often fail within a step of each
* other. The 400 MHz run shows that the divider counts at a slow clock. It
* took two to five times the analysis time of a faster probe (model bench in CI at
* tt and ff, commit 03c052d, schematic), so the later ratios leave it out. A
* ratio that misses at every probe still fails the post script, whose lowest
* swept clock must count right.
* A miss here is a count of edges after start-up that differs from the ratio's
* by a whole output period, a clock, feedback or fb4 without full swing (20%
* to 80% of vdd, as the post script demands), or any clock count between the
* first and last late feedback rise other than the ratio's. The bisection
* trusts this count, so it must fail every run that the post script fails.
* Above about 3.2 GHz at tt the buffer no longer gives a full-swing clock,
* which counts as a miss, so a figure there is the bench's limit.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(clk_in) v(clk) v(fb) v(fb4) v(vdd)
let last_good = -1
let last_bad = 27
let ratios_done = 0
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
  let good = -1
  let bad = 27
  let probe = -2
  if ratios_done gt 0
    let probe = floor((good+bad)/2)
    if (last_good gt good) and (last_good lt bad)
      let probe = last_good
    end
    if (last_bad gt good) and (last_bad lt bad)
      let probe = last_bad
    end
  end
  while bad - good gt 1

    * Run one clock, 400 MHz first
    let frequency = 1e9*1.05^probe
    if probe lt -1
      let frequency = 400e6
    end
    let clock_period = 1/frequency
    alterparam period=$&clock_period
    reset
    let step = clock_period/20
    let stop = clock_period*(14*$ratio+2)
    let largest = clock_period/10
    tran $&step $&stop 0 $&largest
    rusage time
    set file = div_n{$ratio}_{$&index}.txt
    wrdata $file v(clk_in) v(clk) v(fb) v(fb4)

    * Count edges after two output periods
    let half = mean(v(vdd))/2
    let points = length(time)
    let later = time[1,points-1]
    let late = later gt clock_period*(2*$ratio+1)
    let clock_high = v(clk) gt half
    let divided_high = v(fb) gt half
    let quarter_high = v(fb4) gt half
    let clock_rise = clock_high[1,points-1] gt clock_high[0,points-2]
    let divided_rise = late*(divided_high[1,points-1] gt divided_high[0,points-2])
    let clock_edges = mean(late*clock_rise)*(points-1)
    let divided_edges = mean(divided_rise)*(points-1)
    let quarter_edges = mean(late*(quarter_high[1,points-1] gt quarter_high[0,points-2]))*(points-1)
    let missed = abs(clock_edges-divided_edges*$ratio) gt ($ratio+0.5)
    let missed = missed or (abs(divided_edges-4*quarter_edges) gt 4.5) or (divided_edges lt 6.5)

    * Check full swing, one rise through 80% and one fall through 20% a cycle
    * The counts come from means of 0/1 vectors, so each sits a rounding error off a whole
    * number, and every limit on a count lies halfway between whole numbers.
    let top = 1.6*half
    let bottom = 0.4*half
    let clock_top = v(clk) gt top
    let clock_bottom = v(clk) lt bottom
    let divided_top = v(fb) gt top
    let divided_bottom = v(fb) lt bottom
    let quarter_top = v(fb4) gt top
    let quarter_bottom = v(fb4) lt bottom
    let clock_tops = mean(late*(clock_top[1,points-1] gt clock_top[0,points-2]))*(points-1)
    let clock_bottoms = mean(late*(clock_bottom[1,points-1] gt clock_bottom[0,points-2]))*(points-1)
    let divided_tops = mean(late*(divided_top[1,points-1] gt divided_top[0,points-2]))*(points-1)
    let divided_bottoms = mean(late*(divided_bottom[1,points-1] gt divided_bottom[0,points-2]))*(points-1)
    let quarter_tops = mean(late*(quarter_top[1,points-1] gt quarter_top[0,points-2]))*(points-1)
    let quarter_bottoms = mean(late*(quarter_bottom[1,points-1] gt quarter_bottom[0,points-2]))*(points-1)
    let missed = missed or (abs(clock_tops-clock_edges) gt 1.5) or (abs(clock_bottoms-clock_edges) gt 1.5)
    let missed = missed or (abs(divided_tops-divided_edges) gt 1.5) or (abs(divided_bottoms-divided_edges) gt 1.5)
    let missed = missed or (abs(quarter_tops-quarter_edges) gt 1.5) or (abs(quarter_bottoms-quarter_edges) gt 1.5)

    * Count clocks between the first and last late feedback rise
    let first_rise = vecmin(divided_rise*later+(1-divided_rise)*stop)
    let last_rise = vecmax(divided_rise*later)
    let inside = (later gt first_rise)*(later le last_rise)
    let clocks_inside = mean(inside*clock_rise)*(points-1)
    let missed = missed or (abs(clocks_inside-(divided_edges-1)*$ratio) gt 0.5)
    echo counted ratio $ratio at $&frequency Hz: $&clock_edges clocks $&divided_edges outputs $&quarter_edges quarters and $&clocks_inside clocks in whole periods

    * Stop if 400 MHz misses, else narrow the bracket
    let index = index + 1
    if probe lt -1
      if missed
        break
      end
    else
      if missed
        let bad = probe
      else
        let good = probe
      end
    end

    * Pick the next probe, the previous ratio's bracket first
    let probe = floor((good+bad)/2)
    if (last_good gt good) and (last_good lt bad)
      let probe = last_good
    end
    if (last_bad gt good) and (last_bad lt bad)
      let probe = last_bad
    end
  end
  let last_good = good
  let last_bad = bad
  let ratios_done = ratios_done + 1
end
rusage
.endc
.end
