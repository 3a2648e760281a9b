* Behavioural divide by 4
.subckt div4 vdd vss clk out

* Count four clock edges
bclk clkn 0 v = v(clk, vss)/v(vdd, vss)
aadc [clkn] [dclk] div4_adc
.model div4_adc adc_bridge(in_low=0.49 in_high=0.51)
adiv dclk dout div4_count
.model div4_count d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=100p fall_delay=100p)
adac [dout] [outn] div4_dac
.model div4_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
bout out vss v = v(vdd, vss)*v(outn)

.ends div4
