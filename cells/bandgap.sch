v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=en}
C {opin.sym} -600 120 0 0 {name=p4 lab=vbg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=va}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {core mirror, long for match} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {core mirror, long for match} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vbg}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {output mirror, 10 ua} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {tail bias copy} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {tail bias diode} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {amplifier tail, 10 ua} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M7 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=on}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vb}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {lvt pair, input near vbe} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M8 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=va}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {lvt pair, input near vbe} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M9 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=on}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=on}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {half width, no offset} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M10 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=on}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vdd}
T {half width, no offset} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M11 W=0.5 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=st}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {weak start-up pull-up} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M12 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=st}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=vbg}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
T {clears start-up when running} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=st}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=stx}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
T {start-up kick, small} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=stx}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
T {no kick while disabled} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vdd}
T {disable switch} 1840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2100 300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=va}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=vss}
T {unit emitter} 2140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 600 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l64 lab=vq2}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=vss}
T {eight units, ln8 ptat} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R0 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l67 lab=vb}
C {lab_pin.sym} 300 630 0 0 {name=l68 lab=vq2}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=vss}
T {ptat, set for flat tc} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R1 W=1 L=418 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l70 lab=va}
C {lab_pin.sym} 600 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l72 lab=vss}
T {ctat, about 130k} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R2 W=1 L=418 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l73 lab=vb}
C {lab_pin.sym} 900 630 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l75 lab=vss}
T {ctat, matches r1} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R3 W=1 L=241.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l76 lab=vbg}
C {lab_pin.sym} 1200 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=vss}
T {sets vbg to 0.75 v} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l79 lab=vbg}
C {lab_pin.sym} 1500 630 0 0 {name=l80 lab=vss}
T {20 pf, noise filter} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1800 630 0 0 {name=l82 lab=pg}
T {2 pf, loop pole, psrr} 1840 650 0 0 0.2 0.2 {}
C {capa.sym} 2100 600 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2100 570 0 0 {name=l83 lab=pg}
C {lab_pin.sym} 2100 630 0 0 {name=l84 lab=vss}
T {wire load} 2140 650 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 0 870 0 0 {name=l85 lab=va}
C {lab_pin.sym} 0 930 0 0 {name=l86 lab=vss}
T {wire load} 40 950 0 0 0.2 0.2 {}
C {capa.sym} 300 900 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 300 870 0 0 {name=l87 lab=vb}
C {lab_pin.sym} 300 930 0 0 {name=l88 lab=vss}
T {wire load} 340 950 0 0 0.2 0.2 {}
C {capa.sym} 600 900 0 0 {name=Cw4 m=1 value=20f}
C {lab_pin.sym} 600 870 0 0 {name=l89 lab=vbg}
C {lab_pin.sym} 600 930 0 0 {name=l90 lab=vss}
T {wire load} 640 950 0 0 0.2 0.2 {}
