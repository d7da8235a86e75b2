# Core configuration for the datasheet tests

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27
params = { dvdd = 1.8 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -40
params = { dvdd = 1.62 }

[[spec]]
name = "core_gain"
figure = "core.gain_gate_db"
min = 60
unit = "dB"
about = "Core gain"
