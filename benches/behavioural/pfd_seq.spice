* Behavioural sequential phase detector
.subckt pfd_seq vdd vss ref fb upc dnc

* Inputs to events
bref refn 0 v = v(ref, vss)/v(vdd, vss)
bfb fbn 0 v = v(fb, vss)/v(vdd, vss)
aadc [refn fbn] [dref dfb] seq_adc
.model seq_adc adc_bridge(in_low=0.49 in_high=0.51)

* Two flops with a delayed AND reset
aone one seq_high
.model seq_high d_pullup(load=0)
aup one dref null reset dup null seq_dff
adn one dfb null reset ddn null seq_dff
.model seq_dff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
areset [dup ddn] reset seq_and
.model seq_and d_and(rise_delay=160p fall_delay=20p)

* Events to outputs
adac [dup ddn] [upn dnn] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
bup upc vss v = v(vdd, vss)*v(upn)
bdn dnc vss v = v(vdd, vss)*v(dnn)

.ends pfd_seq
