# Two-corner configuration for the datasheet tests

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
res = "high"
cap = "high"
params = { dvdd = 1.62 }

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 80
unit = "dB"
about = "Open-loop DC gain"

[[spec]]
name = "offset_cal"
figure = "trim.offset_mv"
max = 1.0
unit = "mV"
about = "Offset after calibration"
samples = 2

[[spec]]
name = "offset_cm"
figure = "trim.offset_cm_mv"
max = 2.0
unit = "mV"
about = "Offset over common mode"
samples = 2
stretch = true

[[spec]]
name = "offset_temp"
figure = "trim.offset_temp_mv"
max = 1.0
unit = "mV"
about = "Offset over temperature"
samples = 2

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
about = "Phase margin"

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 8
unit = "us"
about = "Settling"

[[spec]]
name = "psrr_1k"
figure = "psrr.psrr_1k_db"
min = 45
unit = "dB"
about = "PSRR at 1 kHz"

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr_10k_db"
min = 30
unit = "dB"
about = "PSRR at 10 kHz"
stretch = true

[[spec]]
name = "bias_startup"
figure = "bias.start_us"
max = 20
unit = "us"
about = "Bias start-up"
corners = ["tt"]

[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "Model settling against transistors"
