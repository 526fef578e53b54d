v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -800 0 1 {name=p1 lab=vreg}
C {iopin.sym} -300 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 2460 100 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 2770 180 0 0 {name=p4 lab=b0}
C {ipin.sym} 3170 180 0 0 {name=p5 lab=b1}
C {ipin.sym} 3570 180 0 0 {name=p6 lab=b2}
C {ipin.sym} 3970 180 0 0 {name=p7 lab=b3}
C {iopin.sym} -100 -640 0 1 {name=p8 lab=ib}
C {ipin.sym} -120 -540 0 0 {name=p9 lab=hold}
C {opin.sym} 4350 -360 0 0 {name=p10 lab=outp}
C {opin.sym} 4350 -420 0 0 {name=p11 lab=outn}
N -300 -800 800 -800 {lab=vreg}
N -300 300 4350 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -720 0 0 {name=M1 W=80 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 80 -750 80 -800 {lab=vreg}
N 80 -720 110 -720 {lab=vreg}
N 110 -720 110 -800 {lab=vreg}
N 80 -690 80 -570 {lab=ib}
N 40 -720 20 -720 {lab=ib}
N 20 -720 20 -640 {lab=ib}
N 20 -640 80 -640 {lab=ib}
N -100 -640 20 -640 {lab=ib}
T {diode for the 50 uA from the bias block,
one unit of the tail} -220 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 -540 0 0 {name=R1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
N 60 -540 60 -500 {lab=vss}
C {lab_pin.sym} 60 -500 0 0 {name=l1 lab=vss}
N 80 -510 80 -460 {lab=tgate}
N 80 -460 640 -460 {lab=tgate}
C {lab_wire.sym} 560 -460 0 0 {name=l2 lab=tgate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -620 2 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 200 -650 200 -800 {lab=vreg}
N 200 -590 200 -460 {lab=tgate}
T {R1 302 kOhm on 80 pF of gates,
a 7 kHz corner against bias ripple} -260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -540 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -40 -570 -40 -640 {lab=ib}
N -40 -510 -40 -460 {lab=tgate}
N -40 -460 80 -460 {lab=tgate}
N -40 -540 -10 -540 {lab=vss}
C {lab_pin.sym} -10 -540 0 1 {name=l32 lab=vss}
N -80 -540 -120 -540 {lab=hold}
T {M23 bypasses R1 while hold is high,
2 um for a gate settling in 0.3 us} -260 -610 0 0 0.2 0.2 {}
C {capa.sym} 140 -400 0 0 {name=Cw6 m=1 value=5f}
N 140 -430 140 -460 {lab=tgate}
N 140 -370 140 300 {lab=vss}
T {wire load} 150 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -720 0 0 {name=M9 W=80 L=2 nf=4 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 -720 300 -720 {lab=tgate}
N 300 -720 300 -460 {lab=tgate}
N 360 -750 360 -800 {lab=vreg}
N 360 -720 390 -720 {lab=vreg}
N 390 -720 390 -800 {lab=vreg}
N 360 -690 360 170 {lab=vbias}
T {8 units, 400 uA: a stiff
varactor gate bias} 380 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=M10 W=2 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 360 230 360 300 {lab=vss}
N 360 200 390 200 {lab=vss}
N 390 200 390 300 {lab=vss}
N 320 200 300 200 {lab=vbias}
N 300 200 300 140 {lab=vbias}
N 300 140 360 140 {lab=vbias}
T {8 units: vbias near 1.05 V
with a low impedance} 170 240 0 0 0.2 0.2 {}
N 360 100 660 100 {lab=vbias}
C {lab_pin.sym} 660 100 0 1 {name=l3 lab=vbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 170 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 500 140 500 100 {lab=vbias}
N 500 200 500 300 {lab=vss}
C {capa.sym} 600 170 0 0 {name=Cw7 m=1 value=5f}
N 600 140 600 100 {lab=vbias}
N 600 200 600 300 {lab=vss}
T {wire load} 610 220 0 0 0.2 0.2 {}
T {C7 holds vbias while
the gates recharge} 400 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -720 0 0 {name=M2 W=80 L=2 nf=4 mult=100 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 680 -720 640 -720 {lab=tgate}
N 640 -720 640 -460 {lab=tgate}
N 720 -750 720 -800 {lab=vreg}
N 720 -720 750 -720 {lab=vreg}
N 750 -720 750 -800 {lab=vreg}
N 720 -690 720 -640 {lab=tail}
N 720 -640 1320 -640 {lab=tail}
C {lab_wire.sym} 880 -640 0 0 {name=l4 lab=tail}
T {tail source, 100 units for 5.0 mA,
the least that keeps 0.8 V at fh;
L 2 um for output resistance} 770 -770 0 0 0.2 0.2 {}
C {capa.sym} 800 -580 0 0 {name=Cw3 m=1 value=10f}
N 800 -610 800 -640 {lab=tail}
N 800 -550 800 300 {lab=vss}
T {wire load} 810 -530 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -540 0 0 {name=M3 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -540 0 1 {name=M4 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 940 -570 940 -640 {lab=tail}
N 940 -540 970 -540 {lab=tail}
N 970 -540 970 -640 {lab=tail}
N 1260 -570 1260 -640 {lab=tail}
N 1260 -540 1230 -540 {lab=tail}
N 1230 -540 1230 -640 {lab=tail}
T {low-vt pmos pair: wide and short
so the tail node sits near 1.15 V} 1360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -240 0 0 {name=M5 W=200 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -240 0 1 {name=M6 W=200 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low-vt nmos pair, minimum
length for headroom} 1000 -150 0 0 0.2 0.2 {}
N 940 -510 940 -270 {lab=outp}
N 1260 -510 1260 -270 {lab=outn}
N 900 -540 880 -540 {lab=outn}
N 880 -540 880 -240 {lab=outn}
N 880 -240 900 -240 {lab=outn}
N 1300 -540 1320 -540 {lab=outp}
N 1320 -540 1320 -240 {lab=outp}
N 1320 -240 1300 -240 {lab=outp}
N 880 -420 1260 -420 {lab=outn}
N 940 -360 1320 -360 {lab=outp}
N 1260 -420 4350 -420 {lab=outn}
N 1320 -360 4350 -360 {lab=outp}
N 940 -210 940 300 {lab=vss}
N 940 -240 970 -240 {lab=vss}
N 970 -240 970 -180 {lab=vss}
N 970 -180 940 -180 {lab=vss}
N 1260 -210 1260 300 {lab=vss}
N 1260 -240 1230 -240 {lab=vss}
N 1230 -240 1230 -180 {lab=vss}
N 1230 -180 1260 -180 {lab=vss}

C {ind.sym} 1450 -300 0 0 {name=L1 m=1 value=0.75n}
C {res.sym} 1450 -200 0 0 {name=R2 m=1 value=1.1}
C {res.sym} 1550 -200 2 0 {name=R3 m=1 value=1.1}
C {ind.sym} 1550 -300 2 0 {name=L2 m=1 value=0.75n}
N 1450 -330 1450 -360 {lab=outp}
N 1450 -270 1450 -230 {lab=coil1}
N 1450 -170 1450 -130 {lab=coilc}
N 1450 -130 1550 -130 {lab=coilc}
N 1550 -130 1550 -170 {lab=coilc}
N 1550 -230 1550 -270 {lab=coil2}
N 1550 -330 1550 -420 {lab=outn}
T {coil pi model: 1.5 nH
differential, Q 11 at 2.56 GHz} 1400 -100 0 0 0.2 0.2 {}
C {capa.sym} 1650 -300 0 0 {name=C2 m=1 value=40f}
N 1650 -330 1650 -360 {lab=outp}
N 1650 -270 1650 300 {lab=vss}
C {capa.sym} 1730 -300 0 0 {name=C3 m=1 value=40f}
N 1730 -330 1730 -420 {lab=outn}
N 1730 -270 1730 300 {lab=vss}
T {coil oxide} 1640 -250 0 0 0.2 0.2 {}
C {capa.sym} 1830 -300 0 0 {name=Cw1 m=1 value=20f}
N 1830 -330 1830 -360 {lab=outp}
N 1830 -270 1830 300 {lab=vss}
C {capa.sym} 1910 -300 0 0 {name=Cw2 m=1 value=20f}
N 1910 -330 1910 -420 {lab=outn}
N 1910 -270 1910 300 {lab=vss}
T {wire loads} 1820 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 -300 0 0 {name=C4 model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
N 2030 -330 2030 -360 {lab=outp}
N 2030 -270 2030 -240 {lab=outn}
N 2030 -240 2090 -240 {lab=outn}
N 2090 -240 2090 -420 {lab=outn}
T {fixed tank capacitance:
code 0 near 2.8 GHz} 1980 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -300 0 0 {name=C5 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
N 2200 -330 2200 -360 {lab=outp}
N 2200 -270 2200 -200 {lab=vgp}
N 2200 -200 2260 -200 {lab=vgp}
N 2200 -200 2200 -140 {lab=vgp}
C {lab_wire.sym} 2240 -200 0 0 {name=l5 lab=vgp}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -200 0 0 {name=M7 W=10 L=0.5 nf=1 mult=22 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2300 -230 2300 -250 {lab=vss}
C {lab_pin.sym} 2300 -250 0 1 {name=l6 lab=vss}
N 2300 -170 2300 -150 {lab=vss}
C {lab_pin.sym} 2300 -150 0 1 {name=l7 lab=vss}
N 2300 -200 2330 -200 {lab=vctrl}
N 2330 -200 2330 40 {lab=vctrl}
C {sky130_fd_pr/res_high_po.sym} 2200 -110 0 0 {name=R4 W=0.35 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 -110 0 0 {name=l8 lab=vss}
N 2200 -80 2200 -60 {lab=vbias}
C {lab_pin.sym} 2200 -60 0 0 {name=l9 lab=vbias}
C {capa.sym} 2120 -150 0 0 {name=Cw4 m=1 value=5f}
N 2120 -180 2120 -200 {lab=vgp}
N 2120 -200 2200 -200 {lab=vgp}
N 2120 -120 2120 300 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -300 0 0 {name=C6 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
N 2450 -330 2450 -420 {lab=outn}
N 2450 -270 2450 -200 {lab=vgn}
N 2450 -200 2510 -200 {lab=vgn}
N 2450 -200 2450 -140 {lab=vgn}
C {lab_wire.sym} 2490 -200 0 0 {name=l10 lab=vgn}
C {sky130_fd_pr/pfet_01v8.sym} 2530 -200 0 0 {name=M8 W=10 L=0.5 nf=1 mult=22 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2550 -230 2550 -250 {lab=vss}
C {lab_pin.sym} 2550 -250 0 1 {name=l11 lab=vss}
N 2550 -170 2550 -150 {lab=vss}
C {lab_pin.sym} 2550 -150 0 1 {name=l12 lab=vss}
N 2550 -200 2580 -200 {lab=vctrl}
N 2580 -200 2580 40 {lab=vctrl}
C {sky130_fd_pr/res_high_po.sym} 2450 -110 0 0 {name=R5 W=0.35 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2430 -110 0 0 {name=l13 lab=vss}
N 2450 -80 2450 -60 {lab=vbias}
C {lab_pin.sym} 2450 -60 0 0 {name=l14 lab=vbias}
C {capa.sym} 2390 -150 0 0 {name=Cw5 m=1 value=5f}
N 2390 -180 2390 -200 {lab=vgn}
N 2390 -200 2450 -200 {lab=vgn}
C {lab_pin.sym} 2390 -120 0 0 {name=l15 lab=vss}
N 2330 40 2580 40 {lab=vctrl}
N 2460 40 2460 100 {lab=vctrl}
T {C5 C6 3 pF couple the tank to the varactors;
M7 M8 22 x 10 um x 0.5 um accumulation varactors,
wells on vctrl, 1.5 to 2.2 % tuning either side of 0.85 V at tt;
R4 R5 about 2.4 kOhm: the gates settle within
20 ns of a start and cost under 1 % of swing;
Cw4 Cw5 wire loads} 2130 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 -300 0 0 {name=C8 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2990 -300 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 2750 -330 2750 -360 {lab=outp}
N 2990 -330 2990 -420 {lab=outn}
N 2750 -270 2750 -220 {lab=sa0}
N 2750 -220 2870 -220 {lab=sa0}
N 2750 -220 2750 -160 {lab=sa0}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -160 0 0 {name=M11 W=16 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2870 -220 2870 -190 {lab=sa0}
N 2870 -130 2870 -100 {lab=sb0}
N 2870 -100 2990 -100 {lab=sb0}
N 2990 -270 2990 -100 {lab=sb0}
N 2990 -100 2990 -60 {lab=sb0}
N 2870 -160 2900 -160 {lab=vss}
C {lab_pin.sym} 2900 -160 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 -130 0 0 {name=R6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2730 -130 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2990 -30 0 0 {name=R7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2970 -30 0 0 {name=l18 lab=vss}
N 2750 -100 2750 40 {lab=bb0}
N 2990 0 2990 40 {lab=bb0}
N 2750 40 2990 40 {lab=bb0}
N 2830 -160 2810 -160 {lab=b0}
N 2810 -160 2810 230 {lab=b0}
N 2810 120 2830 120 {lab=b0}
N 2810 230 2830 230 {lab=b0}
N 2770 180 2810 180 {lab=b0}
C {sky130_fd_pr/pfet_01v8.sym} 2850 120 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2870 90 2870 70 {lab=vreg}
C {lab_pin.sym} 2870 70 0 1 {name=l19 lab=vreg}
N 2870 120 2900 120 {lab=vreg}
N 2900 120 2900 80 {lab=vreg}
N 2900 80 2870 80 {lab=vreg}
N 2870 150 2870 175 {lab=bb0}
N 2870 175 2870 200 {lab=bb0}
N 2870 175 2950 175 {lab=bb0}
N 2950 175 2950 40 {lab=bb0}
C {sky130_fd_pr/nfet_01v8.sym} 2850 230 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2870 260 2870 300 {lab=vss}
N 2870 230 2900 230 {lab=vss}
N 2900 230 2900 280 {lab=vss}
N 2900 280 2870 280 {lab=vss}
T {bit 0: one 8 x 8 um MIM a side,
one 16 um switch (Q near 25)} 2700 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -300 0 0 {name=C10 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3390 -300 0 0 {name=C11 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
N 3150 -330 3150 -360 {lab=outp}
N 3390 -330 3390 -420 {lab=outn}
N 3150 -270 3150 -220 {lab=sa1}
N 3150 -220 3270 -220 {lab=sa1}
N 3150 -220 3150 -160 {lab=sa1}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -160 0 0 {name=M14 W=16 L=0.15 nf=2 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3270 -220 3270 -190 {lab=sa1}
N 3270 -130 3270 -100 {lab=sb1}
N 3270 -100 3390 -100 {lab=sb1}
N 3390 -270 3390 -100 {lab=sb1}
N 3390 -100 3390 -60 {lab=sb1}
N 3270 -160 3300 -160 {lab=vss}
C {lab_pin.sym} 3300 -160 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3150 -130 0 0 {name=R8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 -130 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3390 -30 0 0 {name=R9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3370 -30 0 0 {name=l22 lab=vss}
N 3150 -100 3150 40 {lab=bb1}
N 3390 0 3390 40 {lab=bb1}
N 3150 40 3390 40 {lab=bb1}
N 3230 -160 3210 -160 {lab=b1}
N 3210 -160 3210 230 {lab=b1}
N 3210 120 3230 120 {lab=b1}
N 3210 230 3230 230 {lab=b1}
N 3170 180 3210 180 {lab=b1}
C {sky130_fd_pr/pfet_01v8.sym} 3250 120 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3270 90 3270 70 {lab=vreg}
C {lab_pin.sym} 3270 70 0 1 {name=l23 lab=vreg}
N 3270 120 3300 120 {lab=vreg}
N 3300 120 3300 80 {lab=vreg}
N 3300 80 3270 80 {lab=vreg}
N 3270 150 3270 175 {lab=bb1}
N 3270 175 3270 200 {lab=bb1}
N 3270 175 3350 175 {lab=bb1}
N 3350 175 3350 40 {lab=bb1}
C {sky130_fd_pr/nfet_01v8.sym} 3250 230 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3270 260 3270 300 {lab=vss}
N 3270 230 3300 230 {lab=vss}
N 3300 230 3300 280 {lab=vss}
N 3300 280 3270 280 {lab=vss}
T {bit 1: two units} 3100 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 -300 0 0 {name=C12 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3790 -300 0 0 {name=C13 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
N 3550 -330 3550 -360 {lab=outp}
N 3790 -330 3790 -420 {lab=outn}
N 3550 -270 3550 -220 {lab=sa2}
N 3550 -220 3670 -220 {lab=sa2}
N 3550 -220 3550 -160 {lab=sa2}
C {sky130_fd_pr/nfet_01v8.sym} 3650 -160 0 0 {name=M17 W=16 L=0.15 nf=2 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3670 -220 3670 -190 {lab=sa2}
N 3670 -130 3670 -100 {lab=sb2}
N 3670 -100 3790 -100 {lab=sb2}
N 3790 -270 3790 -100 {lab=sb2}
N 3790 -100 3790 -60 {lab=sb2}
N 3670 -160 3700 -160 {lab=vss}
C {lab_pin.sym} 3700 -160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3550 -130 0 0 {name=R10 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3530 -130 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3790 -30 0 0 {name=R11 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3770 -30 0 0 {name=l26 lab=vss}
N 3550 -100 3550 40 {lab=bb2}
N 3790 0 3790 40 {lab=bb2}
N 3550 40 3790 40 {lab=bb2}
N 3630 -160 3610 -160 {lab=b2}
N 3610 -160 3610 230 {lab=b2}
N 3610 120 3630 120 {lab=b2}
N 3610 230 3630 230 {lab=b2}
N 3570 180 3610 180 {lab=b2}
C {sky130_fd_pr/pfet_01v8.sym} 3650 120 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3670 90 3670 70 {lab=vreg}
C {lab_pin.sym} 3670 70 0 1 {name=l27 lab=vreg}
N 3670 120 3700 120 {lab=vreg}
N 3700 120 3700 80 {lab=vreg}
N 3700 80 3670 80 {lab=vreg}
N 3670 150 3670 175 {lab=bb2}
N 3670 175 3670 200 {lab=bb2}
N 3670 175 3750 175 {lab=bb2}
N 3750 175 3750 40 {lab=bb2}
C {sky130_fd_pr/nfet_01v8.sym} 3650 230 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3670 260 3670 300 {lab=vss}
N 3670 230 3700 230 {lab=vss}
N 3700 230 3700 280 {lab=vss}
N 3700 280 3670 280 {lab=vss}
T {bit 2: four units} 3500 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 -300 0 0 {name=C14 model=cap_mim_m3_1 W=8 L=8 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4190 -300 0 0 {name=C15 model=cap_mim_m3_1 W=8 L=8 MF=8 spiceprefix=X}
N 3950 -330 3950 -360 {lab=outp}
N 4190 -330 4190 -420 {lab=outn}
N 3950 -270 3950 -220 {lab=sa3}
N 3950 -220 4070 -220 {lab=sa3}
N 3950 -220 3950 -160 {lab=sa3}
C {sky130_fd_pr/nfet_01v8.sym} 4050 -160 0 0 {name=M20 W=16 L=0.15 nf=2 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4070 -220 4070 -190 {lab=sa3}
N 4070 -130 4070 -100 {lab=sb3}
N 4070 -100 4190 -100 {lab=sb3}
N 4190 -270 4190 -100 {lab=sb3}
N 4190 -100 4190 -60 {lab=sb3}
N 4070 -160 4100 -160 {lab=vss}
C {lab_pin.sym} 4100 -160 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3950 -130 0 0 {name=R12 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3930 -130 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4190 -30 0 0 {name=R13 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4170 -30 0 0 {name=l30 lab=vss}
N 3950 -100 3950 40 {lab=bb3}
N 4190 0 4190 40 {lab=bb3}
N 3950 40 4190 40 {lab=bb3}
N 4030 -160 4010 -160 {lab=b3}
N 4010 -160 4010 230 {lab=b3}
N 4010 120 4030 120 {lab=b3}
N 4010 230 4030 230 {lab=b3}
N 3970 180 4010 180 {lab=b3}
C {sky130_fd_pr/pfet_01v8.sym} 4050 120 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4070 90 4070 70 {lab=vreg}
C {lab_pin.sym} 4070 70 0 1 {name=l31 lab=vreg}
N 4070 120 4100 120 {lab=vreg}
N 4100 120 4100 80 {lab=vreg}
N 4100 80 4070 80 {lab=vreg}
N 4070 150 4070 175 {lab=bb3}
N 4070 175 4070 200 {lab=bb3}
N 4070 175 4150 175 {lab=bb3}
N 4150 175 4150 40 {lab=bb3}
C {sky130_fd_pr/nfet_01v8.sym} 4050 230 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4070 260 4070 300 {lab=vss}
N 4070 230 4100 230 {lab=vss}
N 4100 230 4100 280 {lab=vss}
N 4100 280 4070 280 {lab=vss}
T {bit 3: eight units} 3900 -520 0 0 0.2 0.2 {}
T {every bit: the switch is sized with its caps (16 um a unit);
20 um res_high_po (about 18 kOhm) holds an off switch at vreg,
which keeps its junctions reverse-biased and loads the tank lightly;
the bit inverter is minimum size because it only drives those resistors} 2700 340 0 0 0.2 0.2 {}
