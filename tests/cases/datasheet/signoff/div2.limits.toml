kind = "analog"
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
params = { vreg = 1.425, fref = 81.8e6 }

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
params = { vreg = 1.575, fref = 78.2e6 }

[[spec]]
name = "div2_fmax"
figure = "div2.fmax_ghz"
min = 3.0
unit = "GHz"
about = "Highest divided input frequency"
