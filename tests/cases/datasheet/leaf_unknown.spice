.subckt leaf_unknown a b
XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1 m=1
.ends
