v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vsup}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=in}
C {opin.sym} -600 -240 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vsup}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vsup}
T {small input load} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {small input load} 230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2P W=3.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=stage2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vsup}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vsup}
T {taper of 2.8} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2N W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=stage2}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {taper of 2.8} 630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3P W=9.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=stage3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vsup}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vsup}
T {taper of 2.8} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {taper of 2.8} 1030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4P W=28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vsup}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vsup}
T {drives 150 fF} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4N W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {drives 150 fF} 1430 -70 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=in}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=vss}
T {wire load} 30 130 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 200 170 0 0 {name=l35 lab=stage1}
C {lab_pin.sym} 200 230 0 0 {name=l36 lab=vss}
T {wire load} 230 130 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 400 170 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 400 230 0 0 {name=l38 lab=vss}
T {wire load} 430 130 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 600 170 0 0 {name=l39 lab=stage3}
C {lab_pin.sym} 600 230 0 0 {name=l40 lab=vss}
T {wire load} 630 130 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 170 0 0 {name=l41 lab=out}
C {lab_pin.sym} 800 230 0 0 {name=l42 lab=vss}
T {wire load} 830 130 0 0 0.2 0.2 {}
