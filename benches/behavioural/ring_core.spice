* Behavioural ring oscillator
.subckt ring_core vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4

* Band code as a number
bcode code 0 v = 0.5*(1 + tanh(20*(v(band0, vss) - 0.5*v(vdd, vss))))
+ + 2*0.5*(1 + tanh(20*(v(band1, vss) - 0.5*v(vdd, vss))))
+ + 4*0.5*(1 + tanh(20*(v(band2, vss) - 0.5*v(vdd, vss))))
+ + 8*0.5*(1 + tanh(20*(v(band3, vss) - 0.5*v(vdd, vss))))

* Phase in cycles
* Bands are 4.2% apart from 540 MHz at mid-rail, and each spans 30% over 0.5 to 1.3 V.
* The current is held at zero in the operating point, so the phase starts at zero.
bphase 0 phase i = {1n}*(time > 0)*540e6*exp(0.0408*v(code))*exp(0.33*(v(vbn, vss) - 0.9))
cphase phase 0 1n
rphase phase 0 1e12

* Differential outputs 45 degrees apart, swinging 0.6 V below vdd
bp1 p1 vss v = v(vdd, vss) - 0.3 + 0.3*tanh(4*sin(2*pi*v(phase)))
bn1 n1 vss v = v(vdd, vss) - 0.3 - 0.3*tanh(4*sin(2*pi*v(phase)))
bp2 p2 vss v = v(vdd, vss) - 0.3 + 0.3*tanh(4*sin(2*pi*(v(phase) - 0.125)))
bn2 n2 vss v = v(vdd, vss) - 0.3 - 0.3*tanh(4*sin(2*pi*(v(phase) - 0.125)))
bp3 p3 vss v = v(vdd, vss) - 0.3 + 0.3*tanh(4*sin(2*pi*(v(phase) - 0.25)))
bn3 n3 vss v = v(vdd, vss) - 0.3 - 0.3*tanh(4*sin(2*pi*(v(phase) - 0.25)))
bp4 p4 vss v = v(vdd, vss) - 0.3 + 0.3*tanh(4*sin(2*pi*(v(phase) - 0.375)))
bn4 n4 vss v = v(vdd, vss) - 0.3 - 0.3*tanh(4*sin(2*pi*(v(phase) - 0.375)))

.ends ring_core
