* two devices from vdd to vreg, so the break cannot be placed
.subckt ldo vdd vss en vref ib vreg
XM19 vreg gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=20 nf=2 mult=1200 m=1200
XM22 vreg gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=20 nf=2 mult=1200 m=1200
.ends
