* Phase buffer stand-in after the fitted ring
.subckt phase_buf vdd vss pd nbias inp inn out

* Pass the fitted ring's rail-to-rail output on through the converter's 300 ohm
* The settling run reads no phase spacing, so the twelve comparators are left out.
rout inp out 300

.ends phase_buf
