.subckt cp vdd vss up hold vcp
*.PININFO vdd:B vss:B up:I hold:I vcp:B
XMsh vcp hold xu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' vcp=1
XMr1 pa vcp tailn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1
Cw6 vcp vss 10f m=1
Cw7 xu vss 3f m=1
.ends
.subckt lpf vss vcp vctrl
R1 vcp vctrl 7.5k
.ends
