kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vdda = 3.3}

[[spec]]
name = "loop_gain"
figure = "loop.loop_gain_db"
min = 85
unit = "dB"

[[spec]]
name = "loop_gain_stretch"
figure = "loop.loop_gain_db"
min = 95
unit = "dB"
stretch = true

[[spec]]
name = "headroom"
figure = "loop.sat_margin_v"
min = 0.05
unit = "V"

[[spec]]
name = "settling"
figure = "step.settle_error_mv"
max = 0.88
unit = "mV"

[[spec]]
name = "boost_margin"
figure = "boost.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "power"
figure = "step.power_mw"
max = 4
unit = "mW"
corners = ["tt"]
reason = "power is set at the typical corner"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"
