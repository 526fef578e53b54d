v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=in}
C {opin.sym} -600 -560 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vreg}
T {trip near 0.9 v} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1n W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {weak, raises trip point} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M3p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 460 0 0 1 {name=l10 lab=inb}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=vreg}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vreg}
T {drives level shifter} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 700 0 0 1 {name=l14 lab=inb}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {balanced edges} 750 40 0 0 0.2 0.2 {}
C {capa.sym} 960 0 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=in}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=vss}
T {wire load} 990 40 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=inb}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=vss}
T {wire load} 1230 40 0 0 0.2 0.2 {}
C {capa.sym} 1440 0 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 1440 -30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1440 30 0 0 {name=l22 lab=vss}
T {wire load} 1470 40 0 0 0.2 0.2 {}
