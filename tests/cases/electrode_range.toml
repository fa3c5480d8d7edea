# Electrode range test configuration

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "wakeup_time"
figure = "wakeup.settle_us"
max = 200
unit = "us"
at = {iin = 1e-7}

[[spec]]
name = "loop_margin"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
at = {iin = [1e-7]}

[[spec]]
name = "mirror_loop_margin"
figure = "loop.mirror_margin_deg"
min = 45
unit = "deg"
at = {iin = [1e-7]}
