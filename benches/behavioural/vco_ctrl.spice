* Behavioural oscillator control
.subckt vco_ctrl vdd vss pd nbias vctrl vbf vbn vbp

* Pass vctrl on to the behavioural ring
* The behavioural ring reads vbn as vctrl, so it is swapped together with this block.
bvbn vbn vss v = v(vctrl, vss)
bvbp vbp vss v = v(vdd, vctrl)
bvbf vbf vss v = 0.5*v(vdd, vss)

.ends vco_ctrl
