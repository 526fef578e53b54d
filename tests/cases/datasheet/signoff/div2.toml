include = "signoff/div2.limits.toml"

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
cells = ["tankbuf", "div2"]
layout = "build/layout/{cell}.gds"
parasitics = "c"
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "div2"
command = "python3 benches/div2.py"
cell = ["tankbuf", "div2"]
