# Datasheet test configuration
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"
about = "open-loop gain at 1 kHz"

[[spec]]
name = "noise"
figure = "amp.noise_uv"
max = 10
unit = "uV"
about = "integrated output noise"

[[spec]]
name = "spur"
figure = "amp.spur_dbc"
max = -60
stretch = true
unit = "dBc"
about = "largest spur at the output"
