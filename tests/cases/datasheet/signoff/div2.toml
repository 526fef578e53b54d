include = "signoff/div2.limits.toml"

[library]
cells = ["tankbuf", "div2"]
layout = "build/layout/{cell}.gds"
parasitics = "c"
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "div2"
command = "python3 benches/div2.py"
cell = ["tankbuf", "div2"]
