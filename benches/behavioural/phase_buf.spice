* Behavioural phase buffer
.subckt phase_buf vdd vss pd nbias inp inn out

* Comparator with a 300 ohm output
bout drive vss v = v(vdd, vss)*0.5*(1 + tanh(8*v(inp, inn)))
rout drive out 300

.ends phase_buf
