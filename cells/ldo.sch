v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -100 -820 0 0 0.4 0.4 {}
T {disable, bias off} 50 -560 0 0 0.2 0.2 {}
T {bias diode, 10 ua in} 250 -560 0 0 0.2 0.2 {}
T {10 ua to nmos bias} 450 -560 0 0 0.2 0.2 {}
T {10 ua to cascode bias} 650 -560 0 0 0.2 0.2 {}
T {pmos cascode bias} 900 -560 0 0 0.2 0.2 {}
T {nmos bias diode} 450 440 0 0 0.2 0.2 {}
T {weak diode, nmos cascode bias} 650 440 0 0 0.2 0.2 {}
T {10 ua from pmos cascode bias} 900 440 0 0 0.2 0.2 {}
T {cascode gate filter, 150 kohm} 1030 340 0 0 0.2 0.2 {}
T {holds cnf on vss} 1260 420 0 0 0.2 0.2 {}
T {cascode gate filter, 150 kohm} 1030 -380 0 0 0.2 0.2 {}
T {holds cpf on vdd} 1160 -380 0 0 0.2 0.2 {}
T {folded cascode amplifier} 1300 -820 0 0 0.4 0.4 {}
T {fold source, 145 ua} 1450 -560 0 0 0.2 0.2 {}
T {fold source, 520 ua} 2050 -560 0 0 0.2 0.2 {}
T {pmos cascode, own well} 1450 -260 0 0 0.2 0.2 {}
T {pmos cascode, own well} 2050 -260 0 0 0.2 0.2 {}
T {lvt pair, weak inversion} 1610 -60 0 0 0.2 0.2 {}
T {lvt pair, weak inversion} 1790 -60 0 0 0.2 0.2 {}
T {tail, 40 ua, keeps the outer loop slow} 1730 90 0 0 0.2 0.2 {}
T {ripple feedforward to the gate} 1330 -380 0 0 0.2 0.2 {}
T {nmos cascode} 1450 160 0 0 0.2 0.2 {}
T {current buffer for cc, 500 ua} 2050 160 0 0 0.2 0.2 {}
T {wide-swing mirror} 1450 370 0 0 0.2 0.2 {}
T {mirror, 1 to 4} 2050 370 0 0 0.2 0.2 {}
T {cc, 72 pf into the cascode source} 2230 200 0 0 0.2 0.2 {}
T {wire load} 2350 290 0 0 0.2 0.2 {}
T {pass device and output} 2350 -820 0 0 0.4 0.4 {}
T {disable, pass off} 2350 -560 0 0 0.2 0.2 {}
T {pass, 34 mm, saturated at 0.1 v and 12 ma} 2550 -260 0 0 0.2 0.2 {}
T {wire load} 2440 30 0 0 0.2 0.2 {}
T {output cap, 1 nf} 2550 170 0 0 0.2 0.2 {}
T {divider, 0.4 ma bleed} 2750 -60 0 0 0.2 0.2 {}
T {divider, 0.4 ma bleed} 2750 50 0 0 0.2 0.2 {}
T {wire load} 2870 -130 0 0 0.2 0.2 {}
T {wire load} 2870 20 0 0 0.2 0.2 {}
T {wire load} 2060 690 0 0 0.2 0.2 {}
N 20 -630 20 -650 {lab=vdd}
N 20 -600 40 -600 {lab=vdd}
N 40 -600 40 -650 {lab=vdd}
N 40 -650 20 -650 {lab=vdd}
N 220 -630 220 -650 {lab=vdd}
N 220 -600 240 -600 {lab=vdd}
N 240 -600 240 -650 {lab=vdd}
N 240 -650 220 -650 {lab=vdd}
N 420 -630 420 -650 {lab=vdd}
N 420 -600 440 -600 {lab=vdd}
N 440 -600 440 -650 {lab=vdd}
N 440 -650 420 -650 {lab=vdd}
N 620 -630 620 -650 {lab=vdd}
N 620 -600 640 -600 {lab=vdd}
N 640 -600 640 -650 {lab=vdd}
N 640 -650 620 -650 {lab=vdd}
N 870 -630 870 -650 {lab=vdd}
N 870 -600 890 -600 {lab=vdd}
N 890 -600 890 -650 {lab=vdd}
N 890 -650 870 -650 {lab=vdd}
N 420 430 420 450 {lab=vss}
N 420 400 440 400 {lab=vss}
N 440 400 440 450 {lab=vss}
N 440 450 420 450 {lab=vss}
N 620 430 620 450 {lab=vss}
N 620 400 640 400 {lab=vss}
N 640 400 640 450 {lab=vss}
N 640 450 620 450 {lab=vss}
N 870 430 870 450 {lab=vss}
N 870 400 890 400 {lab=vss}
N 890 400 890 450 {lab=vss}
N 890 450 870 450 {lab=vss}
N -150 -520 20 -520 {lab=ib}
N 20 -520 180 -520 {lab=ib}
N 180 -520 220 -520 {lab=ib}
N 220 -520 380 -520 {lab=ib}
N 380 -520 580 -520 {lab=ib}
N 20 -570 20 -520 {lab=ib}
N 220 -570 220 -520 {lab=ib}
N 180 -600 180 -520 {lab=ib}
N 380 -600 380 -520 {lab=ib}
N 580 -600 580 -520 {lab=ib}
N -20 -600 -60 -600 {lab=en}
N 420 -570 420 300 {lab=bn}
N 420 300 420 370 {lab=bn}
N 420 300 360 300 {lab=bn}
N 360 300 360 400 {lab=bn}
N 360 400 380 400 {lab=bn}
N 360 400 300 400 {lab=bn}
N 420 300 790 300 {lab=bn}
N 790 300 790 400 {lab=bn}
N 790 400 830 400 {lab=bn}
N 620 -570 620 250 {lab=cn}
N 620 250 620 370 {lab=cn}
N 620 250 560 250 {lab=cn}
N 560 250 560 400 {lab=cn}
N 560 400 580 400 {lab=cn}
N 620 250 1000 250 {lab=cn}
N 1000 250 1000 270 {lab=cn}
N 1000 330 1000 350 {lab=cnf}
N 1000 350 1230 350 {lab=cnf}
N 1230 350 1300 350 {lab=cnf}
N 870 -570 870 -540 {lab=cp}
N 870 -540 870 -450 {lab=cp}
N 870 -450 870 370 {lab=cp}
N 870 -540 810 -540 {lab=cp}
N 810 -540 810 -600 {lab=cp}
N 810 -600 830 -600 {lab=cp}
N 870 -450 1000 -450 {lab=cp}
N 1000 -390 1130 -390 {lab=cpf}
N 1130 -390 1200 -390 {lab=cpf}
N 1420 -630 1420 -650 {lab=vdd}
N 1420 -600 1440 -600 {lab=vdd}
N 1440 -600 1440 -650 {lab=vdd}
N 1440 -650 1420 -650 {lab=vdd}
N 1380 -600 1340 -600 {lab=ib}
N 2020 -630 2020 -650 {lab=vdd}
N 2020 -600 2040 -600 {lab=vdd}
N 2040 -600 2040 -650 {lab=vdd}
N 2040 -650 2020 -650 {lab=vdd}
N 1980 -600 1940 -600 {lab=ib}
N 1380 -300 1340 -300 {lab=cpf}
N 1420 -300 1450 -300 {lab=fa}
N 1450 -300 1450 -400 {lab=fa}
N 1450 -400 1420 -400 {lab=fa}
N 1980 -300 1940 -300 {lab=cpf}
N 2020 -300 2050 -300 {lab=fo}
N 2050 -300 2050 -400 {lab=fo}
N 2050 -400 2020 -400 {lab=fo}
N 1420 -570 1420 -450 {lab=fa}
N 1420 -450 1420 -400 {lab=fa}
N 1420 -400 1420 -330 {lab=fa}
N 2020 -570 2020 -450 {lab=fo}
N 2020 -450 2020 -400 {lab=fo}
N 2020 -400 2020 -330 {lab=fo}
N 1580 -130 1580 -450 {lab=fa}
N 1580 -450 1420 -450 {lab=fa}
N 1820 -130 1820 -450 {lab=fo}
N 1820 -450 2020 -450 {lab=fo}
N 1580 -70 1580 -40 {lab=tail}
N 1580 -40 1700 -40 {lab=tail}
N 1700 -40 1820 -40 {lab=tail}
N 1820 -40 1820 -70 {lab=tail}
N 1700 -40 1700 20 {lab=tail}
N 1700 80 1700 100 {lab=vss}
N 1700 50 1720 50 {lab=vss}
N 1720 50 1720 100 {lab=vss}
N 1720 100 1700 100 {lab=vss}
N 1660 50 1620 50 {lab=bn}
N 1580 -100 1600 -100 {lab=vss}
N 1820 -100 1800 -100 {lab=vss}
N 1540 -100 1500 -100 {lab=fb}
N 1420 -450 1300 -450 {lab=fa}
N 1380 120 1360 120 {lab=cnf}
N 1420 120 1440 120 {lab=vss}
N 1980 120 1960 120 {lab=cnf}
N 2020 120 2040 120 {lab=vss}
N 1420 360 1420 380 {lab=vss}
N 1420 330 1440 330 {lab=vss}
N 1440 330 1440 380 {lab=vss}
N 1440 380 1420 380 {lab=vss}
N 2020 360 2020 380 {lab=vss}
N 2020 330 2040 330 {lab=vss}
N 2040 330 2040 380 {lab=vss}
N 2040 380 2020 380 {lab=vss}
N 1420 -270 1420 -20 {lab=left}
N 1420 -20 1420 90 {lab=left}
N 2020 -270 2020 -100 {lab=gp}
N 2020 -100 2020 90 {lab=gp}
N 1420 150 1420 300 {lab=na}
N 2020 150 2020 220 {lab=nb}
N 2020 220 2020 300 {lab=nb}
N 1420 -20 1340 -20 {lab=left}
N 1340 -20 1340 240 {lab=left}
N 1340 240 1340 330 {lab=left}
N 1340 330 1380 330 {lab=left}
N 1340 240 1960 240 {lab=left}
N 1960 240 1960 330 {lab=left}
N 1960 330 1980 330 {lab=left}
N 2020 220 2200 220 {lab=nb}
N 2200 220 2200 190 {lab=nb}
N 2200 220 2330 220 {lab=nb}
N 2320 -630 2320 -650 {lab=vdd}
N 2320 -600 2340 -600 {lab=vdd}
N 2340 -600 2340 -650 {lab=vdd}
N 2340 -650 2320 -650 {lab=vdd}
N 2280 -600 2240 -600 {lab=en}
N 2520 -330 2520 -350 {lab=vdd}
N 2520 -300 2540 -300 {lab=vdd}
N 2540 -300 2540 -350 {lab=vdd}
N 2540 -350 2520 -350 {lab=vdd}
N 2020 -100 2320 -100 {lab=gp}
N 2320 -100 2420 -100 {lab=gp}
N 2420 -100 2420 -300 {lab=gp}
N 2420 -300 2480 -300 {lab=gp}
N 2320 -570 2320 -100 {lab=gp}
N 2420 -100 2420 -40 {lab=gp}
N 2520 -270 2520 -200 {lab=vreg}
N 2520 -200 2520 60 {lab=vreg}
N 2520 60 2520 100 {lab=vreg}
N 2200 130 2200 60 {lab=vreg}
N 2200 60 2520 60 {lab=vreg}
N 2520 -200 2720 -200 {lab=vreg}
N 2720 -200 2720 -130 {lab=vreg}
N 2720 -200 2850 -200 {lab=vreg}
N 2850 -200 2960 -200 {lab=vreg}
N 2720 -70 2720 -50 {lab=fb}
N 2720 -50 2720 -20 {lab=fb}
N 2720 -50 2850 -50 {lab=fb}
N 1860 -100 1940 -100 {lab=vref}
N 1940 -100 1940 620 {lab=vref}
N 1940 620 2040 620 {lab=vref}
N -150 -760 -60 -760 {lab=vdd}
N -150 560 -60 560 {lab=vss}
N -150 -680 -60 -680 {lab=en}
C {iopin.sym} -150 -760 0 1 {name=p1 lab=vdd}
C {iopin.sym} -150 560 0 1 {name=p2 lab=vss}
C {ipin.sym} -150 -680 0 0 {name=p3 lab=en}
C {ipin.sym} 1940 620 0 0 {name=p4 lab=vref}
C {iopin.sym} -150 -520 0 1 {name=p5 lab=ib}
C {opin.sym} 2960 -200 0 0 {name=p6 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=M1 W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=M2 W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=M4 W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -600 0 0 {name=M7 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 850 400 0 0 {name=M6 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -650 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -650 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 420 -650 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 620 -650 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 870 -650 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 450 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 870 450 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -60 -600 0 1 {name=l9 lab=en}
C {lab_pin.sym} 300 400 0 1 {name=l10 lab=bn}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R5 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 300 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1230 380 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1300 350 0 0 {name=l12 lab=cnf}
C {lab_pin.sym} 1230 410 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -420 0 0 {name=R4 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -420 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1130 -420 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1130 -450 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1200 -390 0 0 {name=l16 lab=cpf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=M11 W=4 L=1 nf=1 mult=58 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=M12 W=4 L=1 nf=1 mult=208 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -650 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1340 -600 0 1 {name=l18 lab=ib}
C {lab_pin.sym} 2020 -650 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1940 -600 0 1 {name=l20 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M13 W=16 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M14 W=16 L=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -300 0 1 {name=l21 lab=cpf}
C {lab_pin.sym} 1940 -300 0 1 {name=l22 lab=cpf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -100 0 0 {name=M9 W=10 L=0.5 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -100 0 1 {name=M10 W=10 L=0.5 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 50 0 0 {name=M8 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 50 0 1 {name=l24 lab=bn}
C {lab_pin.sym} 1600 -100 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1800 -100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1500 -100 0 1 {name=l27 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -420 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=7 spiceprefix=X}
C {lab_pin.sym} 1300 -390 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M15 W=8 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=M16 W=8 L=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1400 330 0 0 {name=M17 W=10 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 330 0 0 {name=M18 W=10 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 120 0 1 {name=l29 lab=cnf}
C {lab_pin.sym} 1440 120 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1960 120 0 1 {name=l31 lab=cnf}
C {lab_pin.sym} 2040 120 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1420 380 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2020 380 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 160 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=40 spiceprefix=X}
C {capa.sym} 2330 250 0 0 {name=Cw2 m=1 value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M21 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -650 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2240 -600 0 1 {name=l36 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=M19 W=20 L=0.5 nf=2 mult=1700 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -350 0 0 {name=l37 lab=vdd}
C {capa.sym} 2420 -10 0 0 {name=Cw1 m=1 value=50f}
C {lab_pin.sym} 2420 20 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2330 280 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 130 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=555 spiceprefix=X}
C {lab_pin.sym} 2520 160 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 -100 0 0 {name=R2 W=2 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2720 10 0 0 {name=R3 W=2 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 2850 -170 0 0 {name=Cw4 m=1 value=100f}
C {lab_pin.sym} 2850 -140 0 0 {name=l41 lab=vss}
C {capa.sym} 2850 -20 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 2850 -50 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 2850 10 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2720 40 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2700 -100 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2700 10 0 1 {name=l46 lab=vss}
C {capa.sym} 2040 650 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 2040 680 0 0 {name=l47 lab=vss}
C {lab_wire.sym} 2200 -100 0 0 {name=l48 lab=gp}
C {lab_wire.sym} 2100 220 0 0 {name=l49 lab=nb}
C {lab_wire.sym} 1420 200 0 0 {name=l50 lab=na}
C {lab_wire.sym} 1360 -450 0 0 {name=l51 lab=fa}
C {lab_wire.sym} 1920 -450 0 0 {name=l52 lab=fo}
C {lab_wire.sym} 1600 240 0 0 {name=l53 lab=left}
C {lab_wire.sym} 1640 -40 0 0 {name=l54 lab=tail}
C {lab_wire.sym} 940 -450 0 0 {name=l55 lab=cp}
C {lab_wire.sym} 760 250 0 0 {name=l56 lab=cn}
C {lab_pin.sym} -60 -760 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -60 560 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -60 -680 0 0 {name=l59 lab=en}
