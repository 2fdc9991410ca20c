kind = "models"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
