include = "signoff/iglcgen.limits.toml"

[[corner]]
name = "sc"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"
params = { vreg = 1.425, fref = 78.2e6 }

[[corner]]
name = "fh"
process = "ff"
vdd = 1.71
temp = 125
res = "high"
cap = "high"
params = { vreg = 1.575, fref = 81.8e6 }

[library]
cells = ["vco", "tankbuf", "div2"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "tankbuf"
layout = "build/layout/tankbuf.gds"
parasitics = "c"

[[bench]]
name = "osc"
command = "python3 benches/osc.py"
cell = ["vco", "tankbuf"]

[[bench]]
name = "loop"
command = "python3 benches/pll.py loop"
cell = ["vco"]

[[spec]]
name = "regulator_start"
figure = "regulator_start.start_settle_ns"
max = 1000
unit = "ns"
about = "VREG settling after the oscillator starts"
