kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { vreg = 1.5, fref = 80e6 }

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"
params = { vreg = 1.425, fref = 81.8e6 }

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"
params = { vreg = 1.575, fref = 78.2e6 }

[[spec]]
name = "range_low"
figure = "osc.cover_low_ghz"
max = 2.502
unit = "GHz"
about = "Lowest frequency covered"

[[spec]]
name = "static_phase"
figure = "pfdcp.static_phase_ps"
min = -30
max = 30
unit = "ps"
samples = 20
statistic = "3sigma"
at = { vctrl = [0.45, 0.85] }
about = "Static phase error under mismatch"

[[spec]]
name = "supply_jitter"
figure = "supply.jitter_pp_ps"
max = 4
unit = "ps"
about = "Supply-induced jitter"

[[spec]]
name = "supply_jitter_stretch"
figure = "supply.jitter_pp_ps"
max = 2
unit = "ps"
stretch = true
about = "Supply-induced jitter, stretch"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
corners = ["tt"]
reason = "the power is given at the typical corner"
about = "Power at the typical corner"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
corners = ["tt"]
reason = "the flow times its own corners"
about = "Routing violations"

[[spec]]
name = "phase_margin"
figure = "model.pm_min_deg"
min = 55
unit = "deg"
about = "Phase margin, least over band codes"
