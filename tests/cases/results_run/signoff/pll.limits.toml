kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
unit = "mW"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "loop.agree_pct"
max = 20
unit = "%"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 9
unit = "ps"
stretch = true
corners = ["tt"]

[[spec]]
name = "static_phase_error"
figure = "pfdcp.spe_ps"
max = 150
unit = "ps"
samples = 12

[[spec]]
name = "flow_routing"
figure = "flow.route_violations"
min = 0
max = 0
corners = ["tt"]
