v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=en}
C {opin.sym} -600 120 0 0 {name=p4 lab=ib_vco}
C {opin.sym} -600 160 0 0 {name=p5 lab=ib_ldo}
C {opin.sym} -600 200 0 0 {name=p6 lab=ib_cp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror, long for match} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {mirror diode} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {reference diode, 10 ua} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=4 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {four times m3} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=1 L=36.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vss}
T {sets 10 ua} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M5 W=4 L=4 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 lab=ib_vco}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l23 lab=vss}
T {50 ua, long for rout} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l24 lab=ib_ldo}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=ng}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l27 lab=vss}
T {10 ua, long for rout} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M7 W=4 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l28 lab=ib_cp}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l31 lab=vss}
T {20 ua, long for rout} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M8 W=0.5 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=st}
C {lab_pin.sym} 20 300 0 0 {name=l35 lab=vdd}
T {weak start-up pull-up} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M9 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 0 {name=l36 lab=st}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 320 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l39 lab=vss}
T {clears start-up when running} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=st}
C {lab_pin.sym} 620 330 0 0 {name=l42 lab=stx}
C {lab_pin.sym} 620 300 0 0 {name=l43 lab=vss}
T {start-up kick, small} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 0 {name=l44 lab=stx}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=en}
C {lab_pin.sym} 920 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l47 lab=vss}
T {no kick while disabled} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1220 330 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1220 300 0 0 {name=l51 lab=vdd}
T {disable, standard vt} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 0 {name=l52 lab=ng}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1520 330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l55 lab=vss}
T {disable, outputs off} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1820 330 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1820 300 0 0 {name=l59 lab=vdd}
T {enable inverter} 1840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 270 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=en}
C {lab_pin.sym} 2120 330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l63 lab=vss}
T {enable inverter} 2140 350 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 570 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 0 630 0 0 {name=l65 lab=vss}
T {wire load} 40 650 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 300 570 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 300 630 0 0 {name=l67 lab=vss}
T {wire load} 340 650 0 0 0.2 0.2 {}
C {capa.sym} 600 600 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} 600 570 0 0 {name=l68 lab=ib_vco}
C {lab_pin.sym} 600 630 0 0 {name=l69 lab=vss}
T {wire load} 640 650 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Cw4 m=1 value=20f}
C {lab_pin.sym} 900 570 0 0 {name=l70 lab=ib_ldo}
C {lab_pin.sym} 900 630 0 0 {name=l71 lab=vss}
T {wire load} 940 650 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=Cw5 m=1 value=20f}
C {lab_pin.sym} 1200 570 0 0 {name=l72 lab=ib_cp}
C {lab_pin.sym} 1200 630 0 0 {name=l73 lab=vss}
T {wire load} 1240 650 0 0 0.2 0.2 {}
