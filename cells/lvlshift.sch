v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p4 lab=in}
C {opin.sym} -600 -600 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vreg}
T {input side inverter} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {balanced edges} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 460 0 0 1 {name=l10 lab=in}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {pull down beats latch} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 700 0 0 1 {name=l14 lab=inb}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {pull down beats latch} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 940 0 0 1 {name=l18 lab=b}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
T {weak latch pmos} 990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1180 0 0 1 {name=l22 lab=a}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {weak latch pmos} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M7p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=a}
C {lab_pin.sym} 1460 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {drives pfd and wiring} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M7n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1660 0 0 1 {name=l30 lab=a}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
T {balanced edges} 1710 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M9p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=bdummy}
C {lab_pin.sym} -20 220 0 1 {name=l34 lab=b}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=vdd}
T {balances latch load} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 220 0 0 {name=M9n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 190 0 0 {name=l37 lab=bdummy}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=b}
C {lab_pin.sym} 260 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 260 220 0 0 {name=l40 lab=vss}
T {balanced edges} 270 260 0 0 0.2 0.2 {}
C {capa.sym} 480 220 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 480 190 0 0 {name=l41 lab=inb}
C {lab_pin.sym} 480 250 0 0 {name=l42 lab=vss}
T {wire load} 510 260 0 0 0.2 0.2 {}
C {capa.sym} 720 220 0 0 {name=Cw2 m=1 value=1.5f}
C {lab_pin.sym} 720 190 0 0 {name=l43 lab=a}
C {lab_pin.sym} 720 250 0 0 {name=l44 lab=vss}
T {wire load} 750 260 0 0 0.2 0.2 {}
C {capa.sym} 960 220 0 0 {name=Cw3 m=1 value=1.5f}
C {lab_pin.sym} 960 190 0 0 {name=l45 lab=b}
C {lab_pin.sym} 960 250 0 0 {name=l46 lab=vss}
T {wire load} 990 260 0 0 0.2 0.2 {}
C {capa.sym} 1200 220 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1200 190 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1200 250 0 0 {name=l48 lab=vss}
T {wire load} 1230 260 0 0 0.2 0.2 {}
