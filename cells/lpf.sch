v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vcp}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vctrl}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
T {7.5 kohm, width as pump} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l4 lab=zero}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=vss}
T {100 pf integrating} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=vss}
T {0.3 pf ripple pole} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 W=1 L=6.525 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l8 lab=vcp}
C {lab_pin.sym} 720 30 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=vss}
T {2.5 kohm third pole} 750 40 0 0 0.2 0.2 {}
T {no mim at vctrl, the varactors give c3} 990 40 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
T {wire load} 1230 40 0 0 0.2 0.2 {}
C {capa.sym} 1440 0 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 1440 -30 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 1440 30 0 0 {name=l16 lab=vss}
T {wire load} 1470 40 0 0 0.2 0.2 {}
C {capa.sym} 1680 0 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=zero}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=vss}
T {wire load} 1710 40 0 0 0.2 0.2 {}
