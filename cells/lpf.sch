v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {no mim at vctrl, the varactors give c3} 700 -160 0 0 0.2 0.2 {}
T {7.5 kohm, width as pump} -200 -160 0 0 0.2 0.2 {}
T {200 pf integrating, zero 17x below the crossover} -300 -10 0 0 0.2 0.2 {}
T {0.3 pf ripple pole} 100 -50 0 0 0.2 0.2 {}
T {2.5 kohm third pole} 480 -230 0 0 0.2 0.2 {}
T {wire load} -100 -20 0 0 0.2 0.2 {}
T {wire load} 300 -50 0 0 0.2 0.2 {}
T {wire load} 700 -20 0 0 0.2 0.2 {}
N -480 -200 -320 -200 {lab=vcp}
N -320 -200 80 -200 {lab=vcp}
N 80 -200 280 -200 {lab=vcp}
N 280 -200 460 -200 {lab=vcp}
N 460 -140 460 -110 {lab=vctrl}
N 460 -110 680 -110 {lab=vctrl}
N 680 -110 920 -110 {lab=vctrl}
N 440 -170 420 -170 {lab=vss}
N 420 -170 420 40 {lab=vss}
N -320 -200 -320 -180 {lab=vcp}
N -320 -120 -320 -110 {lab=zero}
N -320 -110 -320 -90 {lab=zero}
N -320 -110 -120 -110 {lab=zero}
N -120 -110 -120 -90 {lab=zero}
N -320 -30 -320 40 {lab=vss}
N -120 -30 -120 40 {lab=vss}
N -340 -150 -440 -150 {lab=vss}
N -440 -150 -440 40 {lab=vss}
N 80 -200 80 -130 {lab=vcp}
N 80 -70 80 40 {lab=vss}
N 280 -200 280 -130 {lab=vcp}
N 280 -70 280 40 {lab=vss}
N 680 -110 680 -90 {lab=vctrl}
N 680 -30 680 40 {lab=vss}
N -480 40 -440 40 {lab=vss}
N -440 40 -320 40 {lab=vss}
N -320 40 -120 40 {lab=vss}
N -120 40 80 40 {lab=vss}
N 80 40 280 40 {lab=vss}
N 280 40 420 40 {lab=vss}
N 420 40 680 40 {lab=vss}
C {iopin.sym} -480 40 0 1 {name=p1 lab=vss}
C {iopin.sym} -480 -200 0 1 {name=p2 lab=vcp}
C {iopin.sym} 920 -110 0 0 {name=p3 lab=vctrl}
C {sky130_fd_pr/res_high_po.sym} -320 -150 0 0 {name=R1 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=110 spiceprefix=X}
C {capa.sym} -120 -60 0 0 {name=Cw3 m=1 value=5f}
C {lab_wire.sym} -220 -110 0 0 {name=l1 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -100 0 0 {name=C2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {capa.sym} 280 -100 0 0 {name=Cw1 m=1 value=10f}
C {sky130_fd_pr/res_high_po.sym} 460 -170 0 0 {name=R3 W=1 L=6.525 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 680 -60 0 0 {name=Cw2 m=1 value=10f}
