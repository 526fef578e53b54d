include = "signoff/iglcgen.limits.toml"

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
figure = "regulator.start_settle_ns"
max = 1000
unit = "ns"
about = "VREG settling after the oscillator starts"
