v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -200 0 0 {name=p5 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inp}
T {bottom plate on tank} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=stage1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
T {self bias, high pass} 230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=stage1}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=vreg}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=vreg}
T {gain at trip point} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l13 lab=vss}
T {gain at trip point} 630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=stage2}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=vreg}
C {lab_pin.sym} 820 0 0 0 {name=l17 lab=vreg}
T {squares up edge} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=stage1}
C {lab_pin.sym} 1020 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l21 lab=vss}
T {squares up edge} 1030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3P W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=stage2}
C {lab_pin.sym} 1220 -30 0 0 {name=l24 lab=vreg}
C {lab_pin.sym} 1220 0 0 0 {name=l25 lab=vreg}
T {drives div2 clock} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l26 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=stage2}
C {lab_pin.sym} 1420 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l29 lab=vss}
T {drives div2 clock} 1430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CD1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l30 lab=gate_dummy}
C {lab_pin.sym} 0 230 0 0 {name=l31 lab=inn}
T {matches C1} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l32 lab=gate_dummy}
C {lab_pin.sym} 200 230 0 0 {name=l33 lab=stage1_dummy}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=vss}
T {matches R1} 230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MD1P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=stage1_dummy}
C {lab_pin.sym} 380 200 0 0 {name=l36 lab=gate_dummy}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=vreg}
C {lab_pin.sym} 420 200 0 0 {name=l38 lab=vreg}
T {matches M1} 430 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MD1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=stage1_dummy}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=gate_dummy}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=vss}
T {matches M1} 630 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MD2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=stage2_dummy}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=stage1_dummy}
C {lab_pin.sym} 820 170 0 0 {name=l45 lab=vreg}
C {lab_pin.sym} 820 200 0 0 {name=l46 lab=vreg}
T {matches M2 load} 830 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MD2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=stage2_dummy}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=stage1_dummy}
C {lab_pin.sym} 1020 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=vss}
T {matches M2 load} 1030 130 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1200 170 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 1200 230 0 0 {name=l52 lab=vss}
T {wire load} 1230 130 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1400 170 0 0 {name=l53 lab=stage1}
C {lab_pin.sym} 1400 230 0 0 {name=l54 lab=vss}
T {wire load} 1430 130 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 0 370 0 0 {name=l55 lab=stage2}
C {lab_pin.sym} 0 430 0 0 {name=l56 lab=vss}
T {wire load} 30 330 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=Cw4 m=1 value=4f}
C {lab_pin.sym} 200 370 0 0 {name=l57 lab=out}
C {lab_pin.sym} 200 430 0 0 {name=l58 lab=vss}
T {wire load} 230 330 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 400 370 0 0 {name=l59 lab=gate_dummy}
C {lab_pin.sym} 400 430 0 0 {name=l60 lab=vss}
T {wire load} 430 330 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 600 370 0 0 {name=l61 lab=stage1_dummy}
C {lab_pin.sym} 600 430 0 0 {name=l62 lab=vss}
T {wire load} 630 330 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 800 370 0 0 {name=l63 lab=stage2_dummy}
C {lab_pin.sym} 800 430 0 0 {name=l64 lab=vss}
T {wire load} 830 330 0 0 0.2 0.2 {}
