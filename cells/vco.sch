v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vreg}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=b3}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=ib}
C {opin.sym} -400 -280 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p10 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 W=80 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=vreg}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=ib}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 20 -200 0 0 {name=l14 lab=vreg}
T {bias diode, 50 ua} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 -200 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -230 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 260 -170 0 0 {name=l16 lab=tgate}
C {lab_pin.sym} 240 -200 0 0 {name=l17 lab=vss}
T {tail gate filter} 300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l18 lab=tgate}
C {lab_pin.sym} 520 -170 0 0 {name=l19 lab=vreg}
T {gate held to vreg} 560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -200 0 0 {name=M2 W=80 L=2 nf=4 mult=90 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -230 0 0 {name=l20 lab=vreg}
C {lab_pin.sym} 800 -170 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 760 -200 0 0 {name=l22 lab=tgate}
C {lab_pin.sym} 800 -200 0 0 {name=l23 lab=vreg}
T {tail 4.5 ma, long l} 820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -200 0 0 {name=M3 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -230 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1060 -170 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1020 -200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1060 -200 0 0 {name=l27 lab=tail}
T {pmos pair, low vt} 1080 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=M4 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -230 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 1320 -170 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1280 -200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1320 -200 0 0 {name=l31 lab=tail}
T {pmos pair, low vt} 1340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -200 0 0 {name=M5 W=200 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -230 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 1540 -200 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1580 -170 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1580 -200 0 0 {name=l35 lab=vss}
T {nmos pair, headroom} 1600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -200 0 0 {name=M6 W=200 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -230 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 1800 -200 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1840 -170 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1840 -200 0 0 {name=l39 lab=vss}
T {nmos pair, headroom} 1860 -160 0 0 0.2 0.2 {}
C {ind.sym} 2080 -200 0 0 {name=L1 m=1 value=0.75n}
C {lab_pin.sym} 2080 -230 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 2080 -170 0 0 {name=l41 lab=coil1}
T {coil half, 1.5 nh diff} 2120 -160 0 0 0.2 0.2 {}
C {res.sym} 2340 -200 0 0 {name=R2 m=1 value=1.1}
C {lab_pin.sym} 2340 -230 0 0 {name=l42 lab=coil1}
C {lab_pin.sym} 2340 -170 0 0 {name=l43 lab=coilc}
T {coil loss, q 11} 2380 -160 0 0 0.2 0.2 {}
C {res.sym} 0 60 0 0 {name=R3 m=1 value=1.1}
C {lab_pin.sym} 0 30 0 0 {name=l44 lab=coilc}
C {lab_pin.sym} 0 90 0 0 {name=l45 lab=coil2}
T {coil loss, q 11} 40 100 0 0 0.2 0.2 {}
C {ind.sym} 260 60 0 0 {name=L2 m=1 value=0.75n}
C {lab_pin.sym} 260 30 0 0 {name=l46 lab=coil2}
C {lab_pin.sym} 260 90 0 0 {name=l47 lab=outn}
T {coil half, 1.5 nh diff} 300 100 0 0 0.2 0.2 {}
C {capa.sym} 520 60 0 0 {name=C2 m=1 value=40f}
C {lab_pin.sym} 520 30 0 0 {name=l48 lab=outp}
C {lab_pin.sym} 520 90 0 0 {name=l49 lab=vss}
T {coil oxide} 560 100 0 0 0.2 0.2 {}
C {capa.sym} 780 60 0 0 {name=C3 m=1 value=40f}
C {lab_pin.sym} 780 30 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 780 90 0 0 {name=l51 lab=vss}
T {coil oxide} 820 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 60 0 0 {name=C4 model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 1040 90 0 0 {name=l53 lab=outn}
T {sets code 0 at 2.8 ghz} 1080 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=C5 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1300 90 0 0 {name=l55 lab=vgp}
T {varactor coupling} 1340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 60 0 0 {name=C6 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 1560 90 0 0 {name=l57 lab=vgn}
T {varactor coupling} 1600 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 60 0 0 {name=M7 W=10 L=0.5 nf=1 mult=22 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 30 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1840 90 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1800 60 0 0 {name=l60 lab=vgp}
C {lab_pin.sym} 1840 60 0 0 {name=l61 lab=vctrl}
T {accumulation varactor} 1860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 60 0 0 {name=M8 W=10 L=0.5 nf=1 mult=22 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 30 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2100 90 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2060 60 0 0 {name=l64 lab=vgn}
C {lab_pin.sym} 2100 60 0 0 {name=l65 lab=vctrl}
T {accumulation varactor} 2120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2340 60 0 0 {name=R4 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 30 0 0 {name=l66 lab=vgp}
C {lab_pin.sym} 2340 90 0 0 {name=l67 lab=vbias}
C {lab_pin.sym} 2320 60 0 0 {name=l68 lab=vss}
T {low noise, fast settling} 2380 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R5 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l69 lab=vgn}
C {lab_pin.sym} 0 350 0 0 {name=l70 lab=vbias}
C {lab_pin.sym} -20 320 0 0 {name=l71 lab=vss}
T {low noise, fast settling} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 320 0 0 {name=M9 W=80 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 290 0 0 {name=l72 lab=vreg}
C {lab_pin.sym} 280 350 0 0 {name=l73 lab=vbias}
C {lab_pin.sym} 240 320 0 0 {name=l74 lab=tgate}
C {lab_pin.sym} 280 320 0 0 {name=l75 lab=vreg}
T {bias copy, 50 ua} 300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 290 0 0 {name=l76 lab=vbias}
C {lab_pin.sym} 500 320 0 0 {name=l77 lab=vbias}
C {lab_pin.sym} 540 350 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l79 lab=vss}
T {sets vbias near 1 v} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 320 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 290 0 0 {name=l80 lab=vbias}
C {lab_pin.sym} 780 350 0 0 {name=l81 lab=vss}
T {bias decoupling} 820 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 320 0 0 {name=C8 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 1040 350 0 0 {name=l83 lab=sa0}
T {bank bit 0, 1 units} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 320 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l84 lab=outn}
C {lab_pin.sym} 1300 350 0 0 {name=l85 lab=sb0}
T {bank bit 0, 1 units} 1340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=M11 W=16 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 290 0 0 {name=l86 lab=sa0}
C {lab_pin.sym} 1540 320 0 0 {name=l87 lab=b0}
C {lab_pin.sym} 1580 350 0 0 {name=l88 lab=sb0}
C {lab_pin.sym} 1580 320 0 0 {name=l89 lab=vss}
T {switch, q near 25} 1600 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 320 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 290 0 0 {name=l90 lab=vreg}
C {lab_pin.sym} 1840 350 0 0 {name=l91 lab=bb0}
C {lab_pin.sym} 1800 320 0 0 {name=l92 lab=b0}
C {lab_pin.sym} 1840 320 0 0 {name=l93 lab=vreg}
T {bit inverter} 1860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 320 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 290 0 0 {name=l94 lab=bb0}
C {lab_pin.sym} 2060 320 0 0 {name=l95 lab=b0}
C {lab_pin.sym} 2100 350 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2100 320 0 0 {name=l97 lab=vss}
T {bit inverter} 2120 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2340 320 0 0 {name=R6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 290 0 0 {name=l98 lab=sa0}
C {lab_pin.sym} 2340 350 0 0 {name=l99 lab=bb0}
C {lab_pin.sym} 2320 320 0 0 {name=l100 lab=vss}
T {reverse bias when off} 2380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 580 0 0 {name=R7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 550 0 0 {name=l101 lab=sb0}
C {lab_pin.sym} 0 610 0 0 {name=l102 lab=bb0}
C {lab_pin.sym} -20 580 0 0 {name=l103 lab=vss}
T {reverse bias when off} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 580 0 0 {name=C10 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {lab_pin.sym} 260 550 0 0 {name=l104 lab=outp}
C {lab_pin.sym} 260 610 0 0 {name=l105 lab=sa1}
T {bank bit 1, 2 units} 300 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 580 0 0 {name=C11 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 520 610 0 0 {name=l107 lab=sb1}
T {bank bit 1, 2 units} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 580 0 0 {name=M14 W=16 L=0.15 nf=2 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 550 0 0 {name=l108 lab=sa1}
C {lab_pin.sym} 760 580 0 0 {name=l109 lab=b1}
C {lab_pin.sym} 800 610 0 0 {name=l110 lab=sb1}
C {lab_pin.sym} 800 580 0 0 {name=l111 lab=vss}
T {switch, q near 25} 820 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 580 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 550 0 0 {name=l112 lab=vreg}
C {lab_pin.sym} 1060 610 0 0 {name=l113 lab=bb1}
C {lab_pin.sym} 1020 580 0 0 {name=l114 lab=b1}
C {lab_pin.sym} 1060 580 0 0 {name=l115 lab=vreg}
T {bit inverter} 1080 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 580 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 550 0 0 {name=l116 lab=bb1}
C {lab_pin.sym} 1280 580 0 0 {name=l117 lab=b1}
C {lab_pin.sym} 1320 610 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1320 580 0 0 {name=l119 lab=vss}
T {bit inverter} 1340 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 580 0 0 {name=R8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 550 0 0 {name=l120 lab=sa1}
C {lab_pin.sym} 1560 610 0 0 {name=l121 lab=bb1}
C {lab_pin.sym} 1540 580 0 0 {name=l122 lab=vss}
T {reverse bias when off} 1600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 580 0 0 {name=R9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 550 0 0 {name=l123 lab=sb1}
C {lab_pin.sym} 1820 610 0 0 {name=l124 lab=bb1}
C {lab_pin.sym} 1800 580 0 0 {name=l125 lab=vss}
T {reverse bias when off} 1860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 580 0 0 {name=C12 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {lab_pin.sym} 2080 550 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 2080 610 0 0 {name=l127 lab=sa2}
T {bank bit 2, 4 units} 2120 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 580 0 0 {name=C13 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {lab_pin.sym} 2340 550 0 0 {name=l128 lab=outn}
C {lab_pin.sym} 2340 610 0 0 {name=l129 lab=sb2}
T {bank bit 2, 4 units} 2380 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M17 W=16 L=0.15 nf=2 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 0 {name=l130 lab=sa2}
C {lab_pin.sym} -20 840 0 0 {name=l131 lab=b2}
C {lab_pin.sym} 20 870 0 0 {name=l132 lab=sb2}
C {lab_pin.sym} 20 840 0 0 {name=l133 lab=vss}
T {switch, q near 25} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 810 0 0 {name=l134 lab=vreg}
C {lab_pin.sym} 280 870 0 0 {name=l135 lab=bb2}
C {lab_pin.sym} 240 840 0 0 {name=l136 lab=b2}
C {lab_pin.sym} 280 840 0 0 {name=l137 lab=vreg}
T {bit inverter} 300 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 810 0 0 {name=l138 lab=bb2}
C {lab_pin.sym} 500 840 0 0 {name=l139 lab=b2}
C {lab_pin.sym} 540 870 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 540 840 0 0 {name=l141 lab=vss}
T {bit inverter} 560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 840 0 0 {name=R10 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 810 0 0 {name=l142 lab=sa2}
C {lab_pin.sym} 780 870 0 0 {name=l143 lab=bb2}
C {lab_pin.sym} 760 840 0 0 {name=l144 lab=vss}
T {reverse bias when off} 820 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 840 0 0 {name=R11 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 810 0 0 {name=l145 lab=sb2}
C {lab_pin.sym} 1040 870 0 0 {name=l146 lab=bb2}
C {lab_pin.sym} 1020 840 0 0 {name=l147 lab=vss}
T {reverse bias when off} 1080 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 840 0 0 {name=C14 model=cap_mim_m3_1 W=8 L=8 MF=8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l148 lab=outp}
C {lab_pin.sym} 1300 870 0 0 {name=l149 lab=sa3}
T {bank bit 3, 8 units} 1340 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 840 0 0 {name=C15 model=cap_mim_m3_1 W=8 L=8 MF=8 spiceprefix=X}
C {lab_pin.sym} 1560 810 0 0 {name=l150 lab=outn}
C {lab_pin.sym} 1560 870 0 0 {name=l151 lab=sb3}
T {bank bit 3, 8 units} 1600 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 840 0 0 {name=M20 W=16 L=0.15 nf=2 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 810 0 0 {name=l152 lab=sa3}
C {lab_pin.sym} 1800 840 0 0 {name=l153 lab=b3}
C {lab_pin.sym} 1840 870 0 0 {name=l154 lab=sb3}
C {lab_pin.sym} 1840 840 0 0 {name=l155 lab=vss}
T {switch, q near 25} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 840 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 810 0 0 {name=l156 lab=vreg}
C {lab_pin.sym} 2100 870 0 0 {name=l157 lab=bb3}
C {lab_pin.sym} 2060 840 0 0 {name=l158 lab=b3}
C {lab_pin.sym} 2100 840 0 0 {name=l159 lab=vreg}
T {bit inverter} 2120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 840 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 810 0 0 {name=l160 lab=bb3}
C {lab_pin.sym} 2320 840 0 0 {name=l161 lab=b3}
C {lab_pin.sym} 2360 870 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 2360 840 0 0 {name=l163 lab=vss}
T {bit inverter} 2380 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R12 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l164 lab=sa3}
C {lab_pin.sym} 0 1130 0 0 {name=l165 lab=bb3}
C {lab_pin.sym} -20 1100 0 0 {name=l166 lab=vss}
T {reverse bias when off} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1100 0 0 {name=R13 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1070 0 0 {name=l167 lab=sb3}
C {lab_pin.sym} 260 1130 0 0 {name=l168 lab=bb3}
C {lab_pin.sym} 240 1100 0 0 {name=l169 lab=vss}
T {reverse bias when off} 300 1140 0 0 0.2 0.2 {}
C {capa.sym} 520 1100 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 520 1070 0 0 {name=l170 lab=outp}
C {lab_pin.sym} 520 1130 0 0 {name=l171 lab=vss}
T {wire load} 560 1140 0 0 0.2 0.2 {}
C {capa.sym} 780 1100 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 780 1070 0 0 {name=l172 lab=outn}
C {lab_pin.sym} 780 1130 0 0 {name=l173 lab=vss}
T {wire load} 820 1140 0 0 0.2 0.2 {}
C {capa.sym} 1040 1100 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 1040 1070 0 0 {name=l174 lab=tail}
C {lab_pin.sym} 1040 1130 0 0 {name=l175 lab=vss}
T {wire load} 1080 1140 0 0 0.2 0.2 {}
C {capa.sym} 1300 1100 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1300 1070 0 0 {name=l176 lab=vgp}
C {lab_pin.sym} 1300 1130 0 0 {name=l177 lab=vss}
T {wire load} 1340 1140 0 0 0.2 0.2 {}
C {capa.sym} 1560 1100 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 1560 1070 0 0 {name=l178 lab=vgn}
C {lab_pin.sym} 1560 1130 0 0 {name=l179 lab=vss}
T {wire load} 1600 1140 0 0 0.2 0.2 {}
C {capa.sym} 1820 1100 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 1820 1070 0 0 {name=l180 lab=tgate}
C {lab_pin.sym} 1820 1130 0 0 {name=l181 lab=vss}
T {wire load} 1860 1140 0 0 0.2 0.2 {}
C {capa.sym} 2080 1100 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 2080 1070 0 0 {name=l182 lab=vbias}
C {lab_pin.sym} 2080 1130 0 0 {name=l183 lab=vss}
T {wire load} 2120 1140 0 0 0.2 0.2 {}
