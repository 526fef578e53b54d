.subckt vco vreg vss vctrl b0 b1 b2 b3 ib hold outp outn
XM11 s0a b0 s0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2
XM12 g0 b0 vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XM13 g0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XM14 s1a b1 s1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2
XM15 g1 b1 vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XM17 s2a b2 s2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2
XM20 s3a b3 s3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2
.ends
