* a cut-down regulator: amplifier output gp, enable pull-up, wire load and the pass device
.subckt ldo vdd vss en vref ib vreg
XM21 gp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM16 gp cnf nb vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 mult=64 m=64
XM19 vreg gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=2400 m=2400
XC3 vreg nb sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=56 m=56
Cw1 gp vss 50f m=1
.ends
