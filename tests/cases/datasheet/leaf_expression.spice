.subckt leaf_expression a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 m=1
.ends
