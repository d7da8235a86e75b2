# Top cell configuration for the datasheet tests

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -40

[[spec]]
name = "drawn_phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
about = "Phase margin of the drawn block"
