kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "gain_ratio"
figure = "gain.ratio"
min = 8

[[spec]]
name = "read_noise"
figure = "noise.read_noise_uv"
max = 800
unit = "uV rms"

[[spec]]
name = "read_noise_typical"
figure = "noise.read_noise_uv"
max = 400
unit = "uV rms"
stretch = true
corners = ["tt"]

[[spec]]
name = "power"
figure = "power.average_uw"
max = 5
unit = "uW"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.current_error_pct"
max = 3
unit = "%"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
