* Behavioural ring oscillator on a measured tuning curve
.subckt ring_core vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4

* Phase in cycles
* The frequency is the measured curve of the chosen band against vctrl, which
* the behavioural vco_ctrl passes on as vbn, and the band pins are ignored.
* The current is held at zero in the operating point, so the phase starts at zero.
bphase 0 phase i = {1n}*(time > 0)*pwl(v(vbn, vss), {table})
cphase phase 0 1n
rphase phase 0 1e12

* Outputs at the phase divided by 8, from rail to rail
* Only the settling run uses this ring, with phase_buf_passthrough and
* div678_passthrough after it, so nothing switches at the ring's own rate. Every
* stage gives the same phase, so all outputs switch together and the solver can
* take long steps between edges. The phase outputs therefore carry no phase spacing.
bp out_p vss v = v(vdd, vss)*0.5*(1 + tanh(4*sin(2*pi*v(phase)/8)))
bn out_n vss v = v(vdd, vss)*0.5*(1 - tanh(4*sin(2*pi*v(phase)/8)))
rp1 out_p p1 1
rp2 out_p p2 1
rp3 out_p p3 1
rp4 out_p p4 1
rn1 out_n n1 1
rn2 out_n n2 1
rn3 out_n n3 1
rn4 out_n n4 1

.ends ring_core
