v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vreg}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=l8 lab=xp}
T {ac coupling, light load} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 260 -200 0 0 {name=R1 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -230 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 260 -170 0 0 {name=l10 lab=yp}
C {lab_pin.sym} 240 -200 0 0 {name=l11 lab=vss}
T {self bias, 150 kohm} 300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=M1 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -230 0 0 {name=l12 lab=vreg}
C {lab_pin.sym} 540 -170 0 0 {name=l13 lab=yp}
C {lab_pin.sym} 500 -200 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 540 -200 0 0 {name=l15 lab=vreg}
T {first stage, small} 560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 0 0 {name=M2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -230 0 0 {name=l16 lab=yp}
C {lab_pin.sym} 760 -200 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 800 -170 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 800 -200 0 0 {name=l19 lab=vss}
T {first stage, small} 820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=M3 W=20.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -230 0 0 {name=l20 lab=vreg}
C {lab_pin.sym} 1060 -170 0 0 {name=l21 lab=zp}
C {lab_pin.sym} 1020 -200 0 0 {name=l22 lab=yp}
C {lab_pin.sym} 1060 -200 0 0 {name=l23 lab=vreg}
T {taper by three} 1080 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M4 W=10.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -230 0 0 {name=l24 lab=zp}
C {lab_pin.sym} 1280 -200 0 0 {name=l25 lab=yp}
C {lab_pin.sym} 1320 -170 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1320 -200 0 0 {name=l27 lab=vss}
T {taper by three} 1340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 0 {name=M5 W=48.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -230 0 0 {name=l28 lab=vreg}
C {lab_pin.sym} 1580 -170 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1540 -200 0 0 {name=l30 lab=zp}
C {lab_pin.sym} 1580 -200 0 0 {name=l31 lab=vreg}
T {drives 150 ff} 1600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -200 0 0 {name=M6 W=24.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -230 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 1800 -200 0 0 {name=l33 lab=zp}
C {lab_pin.sym} 1840 -170 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1840 -200 0 0 {name=l35 lab=vss}
T {drives 150 ff} 1860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 -230 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 2080 -170 0 0 {name=l37 lab=xn}
T {ac coupling, light load} 2120 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2340 -200 0 0 {name=R2 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -230 0 0 {name=l38 lab=xn}
C {lab_pin.sym} 2340 -170 0 0 {name=l39 lab=yn}
C {lab_pin.sym} 2320 -200 0 0 {name=l40 lab=vss}
T {self bias, 150 kohm} 2380 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M7 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l41 lab=vreg}
C {lab_pin.sym} 20 90 0 0 {name=l42 lab=yn}
C {lab_pin.sym} -20 60 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 20 60 0 0 {name=l44 lab=vreg}
T {first stage, small} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=M8 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 30 0 0 {name=l45 lab=yn}
C {lab_pin.sym} 240 60 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 280 90 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l48 lab=vss}
T {first stage, small} 300 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M9 W=20.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 0 {name=l49 lab=vreg}
C {lab_pin.sym} 540 90 0 0 {name=l50 lab=zn}
C {lab_pin.sym} 500 60 0 0 {name=l51 lab=yn}
C {lab_pin.sym} 540 60 0 0 {name=l52 lab=vreg}
T {taper by three} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=M10 W=10.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 30 0 0 {name=l53 lab=zn}
C {lab_pin.sym} 760 60 0 0 {name=l54 lab=yn}
C {lab_pin.sym} 800 90 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 60 0 0 {name=l56 lab=vss}
T {taper by three} 820 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=M11 W=48.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 30 0 0 {name=l57 lab=vreg}
C {lab_pin.sym} 1060 90 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1020 60 0 0 {name=l59 lab=zn}
C {lab_pin.sym} 1060 60 0 0 {name=l60 lab=vreg}
T {drives 150 ff} 1080 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=M12 W=24.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1280 60 0 0 {name=l62 lab=zn}
C {lab_pin.sym} 1320 90 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 60 0 0 {name=l64 lab=vss}
T {drives 150 ff} 1340 100 0 0 0.2 0.2 {}
C {capa.sym} 1560 60 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1560 30 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 1560 90 0 0 {name=l66 lab=vss}
T {wire load} 1600 100 0 0 0.2 0.2 {}
C {capa.sym} 1820 60 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1820 30 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 1820 90 0 0 {name=l68 lab=vss}
T {wire load} 1860 100 0 0 0.2 0.2 {}
C {capa.sym} 2080 60 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 2080 30 0 0 {name=l69 lab=yp}
C {lab_pin.sym} 2080 90 0 0 {name=l70 lab=vss}
T {wire load} 2120 100 0 0 0.2 0.2 {}
C {capa.sym} 2340 60 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 2340 30 0 0 {name=l71 lab=yn}
C {lab_pin.sym} 2340 90 0 0 {name=l72 lab=vss}
T {wire load} 2380 100 0 0 0.2 0.2 {}
C {capa.sym} 0 320 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 0 290 0 0 {name=l73 lab=zp}
C {lab_pin.sym} 0 350 0 0 {name=l74 lab=vss}
T {wire load} 40 360 0 0 0.2 0.2 {}
C {capa.sym} 260 320 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 260 290 0 0 {name=l75 lab=zn}
C {lab_pin.sym} 260 350 0 0 {name=l76 lab=vss}
T {wire load} 300 360 0 0 0.2 0.2 {}
C {capa.sym} 520 320 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 520 290 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 520 350 0 0 {name=l78 lab=vss}
T {wire load} 560 360 0 0 0.2 0.2 {}
C {capa.sym} 780 320 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 780 290 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 780 350 0 0 {name=l80 lab=vss}
T {wire load} 820 360 0 0 0.2 0.2 {}
