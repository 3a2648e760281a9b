* Behavioural divide by 6, 7 or 8
.subckt div678 vdd vss clk sel0 sel1 out

* Inputs to events
bclk clkn 0 v = v(clk, vss)/v(vdd, vss)
bsel0 sel0n 0 v = v(sel0, vss)/v(vdd, vss)
bsel1 sel1n 0 v = v(sel1, vss)/v(vdd, vss)
aadc [clkn sel0n sel1n] [dclk dsel0 dsel1] div_adc
.model div_adc adc_bridge(in_low=0.49 in_high=0.51)

* Three counters and a select
adiv6 dclk d6 div_by6
adiv7 dclk d7 div_by7
adiv8 dclk d8 div_by8
.model div_by6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=100p fall_delay=100p)
.model div_by7 d_fdiv(div_factor=7 high_cycles=3 i_count=0 rise_delay=100p fall_delay=100p)
.model div_by8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=100p fall_delay=100p)
ainv0 dsel0 nsel0 div_inv
ainv1 dsel1 nsel1 div_inv
.model div_inv d_inverter(rise_delay=1p fall_delay=1p)
apick6 [d6 nsel0 nsel1] pick6 div_and
apick7 [d7 dsel0 nsel1] pick7 div_and
apick8 [d8 dsel1] pick8 div_and
.model div_and d_and(rise_delay=1p fall_delay=1p)
aor [pick6 pick7 pick8] dout div_or
.model div_or d_or(rise_delay=1p fall_delay=1p)

* Events to output
adac [dout] [outn] div_dac
.model div_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
bout out vss v = v(vdd, vss)*v(outn)

.ends div678
