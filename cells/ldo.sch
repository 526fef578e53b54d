v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=en}
C {ipin.sym} -600 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -600 160 0 0 {name=p5 lab=ib}
C {opin.sym} -600 200 0 0 {name=p6 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {bias diode, 10 ua in} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=bn}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {copy for nmos bias} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {nmos bias diode} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=cn}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {copy for cascode bias} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=cn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=cn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {weak diode, cascode bias} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=cp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {10 ua for pmos cascode bias} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M7 W=3 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=cp}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {weak diode, cascode bias} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 W=2 L=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {tail, 200 ua} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M9 W=10 L=0.5 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=fa}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {lvt pair, weak inversion} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M10 W=10 L=0.5 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=fo}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=vref}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
T {lvt pair, weak inversion} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M11 W=4 L=1 nf=1 mult=15 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=fa}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {fold source, 150 ua} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=M12 W=4 L=1 nf=1 mult=15 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=fo}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vdd}
T {fold source, 150 ua} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M13 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=fa}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=cp}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=left}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
T {pmos cascode} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M14 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=fo}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=cp}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=gp}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
T {pmos cascode} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M15 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=left}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=cn}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=na}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
T {nmos cascode} 1840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M16 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
T {nmos cascode} 2140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=na}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=left}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {wide-swing mirror, 50 ua} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M18 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=left}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
T {wide-swing mirror, 50 ua} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M19 W=10 L=0.35 nf=1 mult=2000 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vreg}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vdd}
T {pass, saturated at 0.1 v} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=en}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=ib}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vdd}
T {disable, bias off} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M21 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=gp}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {disable, pass off} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R1 W=2 L=1.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l85 lab=gp}
C {lab_pin.sym} 1500 630 0 0 {name=l86 lab=zc}
C {lab_pin.sym} 1480 600 0 0 {name=l87 lab=vss}
T {zero, about 370 ohm} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=139 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1800 630 0 0 {name=l89 lab=zc}
T {250 pf, lag, to vdd} 1840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=R2 W=2 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 570 0 0 {name=l90 lab=vreg}
C {lab_pin.sym} 2100 630 0 0 {name=l91 lab=fb}
C {lab_pin.sym} 2080 600 0 0 {name=l92 lab=vss}
T {divider, 0.4 ma bleed} 2140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R3 W=2 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l93 lab=fb}
C {lab_pin.sym} 0 930 0 0 {name=l94 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l95 lab=vss}
T {divider, 0.4 ma bleed} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=167 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l96 lab=vreg}
C {lab_pin.sym} 300 930 0 0 {name=l97 lab=vss}
T {output cap, 300 pf} 340 950 0 0 0.2 0.2 {}
C {capa.sym} 600 900 0 0 {name=Cw1 m=1 value=50f}
C {lab_pin.sym} 600 870 0 0 {name=l98 lab=gp}
C {lab_pin.sym} 600 930 0 0 {name=l99 lab=vss}
T {wire load} 640 950 0 0 0.2 0.2 {}
C {capa.sym} 900 900 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 900 870 0 0 {name=l100 lab=zc}
C {lab_pin.sym} 900 930 0 0 {name=l101 lab=vss}
T {wire load} 940 950 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 1200 870 0 0 {name=l102 lab=fb}
C {lab_pin.sym} 1200 930 0 0 {name=l103 lab=vss}
T {wire load} 1240 950 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=Cw4 m=1 value=100f}
C {lab_pin.sym} 1500 870 0 0 {name=l104 lab=vreg}
C {lab_pin.sym} 1500 930 0 0 {name=l105 lab=vss}
T {wire load} 1540 950 0 0 0.2 0.2 {}
C {capa.sym} 1800 900 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 1800 870 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 1800 930 0 0 {name=l107 lab=vss}
T {wire load} 1840 950 0 0 0.2 0.2 {}
