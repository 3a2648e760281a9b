* Behavioural precharge phase detector
.subckt pfd_pre vdd vss ref fb upf upfb dnf dnfb

* Inputs to events
bref refn 0 v = v(ref, vss)/v(vdd, vss)
bfb fbn 0 v = v(fb, vss)/v(vdd, vss)
aadc [refn fbn] [dref dfb] pre_adc
.model pre_adc adc_bridge(in_low=0.49 in_high=0.51)

* Two flops with a delayed AND reset
aone one pre_high
.model pre_high d_pullup(load=0)
aup one dref null reset dup null pre_dff
adn one dfb null reset ddn null pre_dff
.model pre_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
areset [dup ddn] reset pre_and
.model pre_and d_and(rise_delay=100p fall_delay=20p)

* Events to true and complementary outputs
adac [dup ddn] [upn dnn] pre_dac
.model pre_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
bup upf vss v = v(vdd, vss)*v(upn)
bupb upfb vss v = v(vdd, vss)*(1 - v(upn))
bdn dnf vss v = v(vdd, vss)*v(dnn)
bdnb dnfb vss v = v(vdd, vss)*(1 - v(dnn))

.ends pfd_pre
