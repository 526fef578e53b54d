v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -560 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 -600 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -640 0 0 {name=p6 lab=dnb}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=vbg}
C {iopin.sym} -600 -720 0 0 {name=p8 lab=ib}
C {ipin.sym} -600 -760 0 0 {name=p9 lab=icp0}
C {ipin.sym} -600 -800 0 0 {name=p10 lab=icp1}
C {ipin.sym} -600 -840 0 0 {name=p11 lab=hold}
C {iopin.sym} -600 -880 0 0 {name=p12 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mi0p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=icp0b}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=icp0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {static logic, small} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=Mi0n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=icp0b}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=icp0}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {balanced edges} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=Mi1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=icp1b}
C {lab_pin.sym} 460 0 0 1 {name=l10 lab=icp1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vdd}
T {static logic, small} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mi1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=icp1b}
C {lab_pin.sym} 700 0 0 1 {name=l14 lab=icp1}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {balanced edges} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mi2p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=holdb}
C {lab_pin.sym} 940 0 0 1 {name=l18 lab=hold}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
T {static logic, small} 990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mi2n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=holdb}
C {lab_pin.sym} 1180 0 0 1 {name=l22 lab=hold}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {balanced edges} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=Mb0 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 30 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=ib}
C {lab_pin.sym} 1460 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {takes 20 ua sink} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=Mb1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 30 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1660 0 0 1 {name=l30 lab=ib}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vdd}
T {10 ua to nmos bias} 1710 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mb2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} -20 220 0 1 {name=l34 lab=nbias}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=vss}
T {nmos bias diode} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 220 0 0 {name=Mb3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 190 0 0 {name=l37 lab=tail1}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=nbias}
C {lab_pin.sym} 260 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 260 220 0 0 {name=l40 lab=vss}
T {10 ua tail} 270 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=Mb4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 190 0 0 {name=l41 lab=tailn}
C {lab_pin.sym} 460 220 0 1 {name=l42 lab=nbias}
C {lab_pin.sym} 500 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l44 lab=vss}
T {replica pair tails} 510 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 220 0 0 {name=Mb5 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 250 0 0 {name=l45 lab=tailp}
C {lab_pin.sym} 700 220 0 1 {name=l46 lab=ib}
C {lab_pin.sym} 740 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 740 220 0 0 {name=l48 lab=vdd}
T {20 ua pmos pair tail} 750 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 220 0 0 {name=Ma1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 190 0 0 {name=l49 lab=a1d}
C {lab_pin.sym} 940 220 0 1 {name=l50 lab=vr}
C {lab_pin.sym} 980 250 0 0 {name=l51 lab=tail1}
C {lab_pin.sym} 980 220 0 0 {name=l52 lab=vss}
T {large input pair} 990 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 220 0 0 {name=Ma2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 190 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 1180 220 0 1 {name=l54 lab=vbg}
C {lab_pin.sym} 1220 250 0 0 {name=l55 lab=tail1}
C {lab_pin.sym} 1220 220 0 0 {name=l56 lab=vss}
T {large input pair} 1230 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 220 0 0 {name=Ma3 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 250 0 0 {name=l57 lab=a1d}
C {lab_pin.sym} 1420 220 0 1 {name=l58 lab=a1d}
C {lab_pin.sym} 1460 190 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l60 lab=vdd}
T {mirror load} 1470 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=Ma4 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 250 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1660 220 0 1 {name=l62 lab=a1d}
C {lab_pin.sym} 1700 190 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1700 220 0 0 {name=l64 lab=vdd}
T {mirror load} 1710 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=Mref W=40 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=vr}
C {lab_pin.sym} -20 440 0 1 {name=l66 lab=vbp}
C {lab_pin.sym} 20 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=vdd}
T {one unit, sets 100 ua} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 440 0 0 {name=Rset W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 410 0 0 {name=l69 lab=vr}
C {lab_pin.sym} 240 470 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 220 440 0 1 {name=l71 lab=vss}
T {same type as filter r} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 440 0 0 {name=Cc1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 480 470 0 0 {name=l73 lab=vdd}
T {dominant pole, supply tracking} 510 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 440 0 0 {name=Mp0 W=42 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 470 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 700 440 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 740 410 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 740 440 0 0 {name=l77 lab=vdd}
T {base 200 ua} 750 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 440 0 0 {name=Mp1 W=42 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 470 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 940 440 0 1 {name=l79 lab=gp1}
C {lab_pin.sym} 980 410 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 980 440 0 0 {name=l81 lab=vdd}
T {icp0 adds 200 ua} 990 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 440 0 0 {name=Mp2 W=42 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 1180 440 0 1 {name=l83 lab=gp2}
C {lab_pin.sym} 1220 410 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1220 440 0 0 {name=l85 lab=vdd}
T {icp1 adds 400 ua} 1230 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Mn0 W=20 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 410 0 0 {name=l86 lab=nd}
C {lab_pin.sym} 1420 440 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 1460 470 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1460 440 0 0 {name=l89 lab=vss}
T {base 200 ua} 1470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=Mn1 W=20 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 410 0 0 {name=l90 lab=nd}
C {lab_pin.sym} 1660 440 0 1 {name=l91 lab=gn1}
C {lab_pin.sym} 1700 470 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1700 440 0 0 {name=l93 lab=vss}
T {icp0 adds 200 ua} 1710 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mn2 W=20 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l94 lab=nd}
C {lab_pin.sym} -20 660 0 1 {name=l95 lab=gn2}
C {lab_pin.sym} 20 690 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l97 lab=vss}
T {icp1 adds 400 ua} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 660 0 0 {name=Mgp1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 630 0 0 {name=l98 lab=gp1}
C {lab_pin.sym} 220 660 0 1 {name=l99 lab=icp0}
C {lab_pin.sym} 260 690 0 0 {name=l100 lab=vbp}
C {lab_pin.sym} 260 660 0 0 {name=l101 lab=vss}
T {static gate switch} 270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 660 0 0 {name=Mgp1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 690 0 0 {name=l102 lab=gp1}
C {lab_pin.sym} 460 660 0 1 {name=l103 lab=icp0b}
C {lab_pin.sym} 500 630 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 500 660 0 0 {name=l105 lab=vdd}
T {static gate switch} 510 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=Mgp1o W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 690 0 0 {name=l106 lab=gp1}
C {lab_pin.sym} 700 660 0 1 {name=l107 lab=icp0}
C {lab_pin.sym} 740 630 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l109 lab=vdd}
T {parks unused segment} 750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=Mgn1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 630 0 0 {name=l110 lab=gn1}
C {lab_pin.sym} 940 660 0 1 {name=l111 lab=icp0}
C {lab_pin.sym} 980 690 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 980 660 0 0 {name=l113 lab=vss}
T {static gate switch} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=Mgn1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 690 0 0 {name=l114 lab=gn1}
C {lab_pin.sym} 1180 660 0 1 {name=l115 lab=icp0b}
C {lab_pin.sym} 1220 630 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 1220 660 0 0 {name=l117 lab=vdd}
T {static gate switch} 1230 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=Mgn1o W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 630 0 0 {name=l118 lab=gn1}
C {lab_pin.sym} 1420 660 0 1 {name=l119 lab=icp0b}
C {lab_pin.sym} 1460 690 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1460 660 0 0 {name=l121 lab=vss}
T {parks unused segment} 1470 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=Mgp2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 630 0 0 {name=l122 lab=gp2}
C {lab_pin.sym} 1660 660 0 1 {name=l123 lab=icp1}
C {lab_pin.sym} 1700 690 0 0 {name=l124 lab=vbp}
C {lab_pin.sym} 1700 660 0 0 {name=l125 lab=vss}
T {static gate switch} 1710 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=Mgp2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 910 0 0 {name=l126 lab=gp2}
C {lab_pin.sym} -20 880 0 1 {name=l127 lab=icp1b}
C {lab_pin.sym} 20 850 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 20 880 0 0 {name=l129 lab=vdd}
T {static gate switch} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 880 0 0 {name=Mgp2o W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 910 0 0 {name=l130 lab=gp2}
C {lab_pin.sym} 220 880 0 1 {name=l131 lab=icp1}
C {lab_pin.sym} 260 850 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 260 880 0 0 {name=l133 lab=vdd}
T {parks unused segment} 270 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 880 0 0 {name=Mgn2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 850 0 0 {name=l134 lab=gn2}
C {lab_pin.sym} 460 880 0 1 {name=l135 lab=icp1}
C {lab_pin.sym} 500 910 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 500 880 0 0 {name=l137 lab=vss}
T {static gate switch} 510 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=Mgn2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 910 0 0 {name=l138 lab=gn2}
C {lab_pin.sym} 700 880 0 1 {name=l139 lab=icp1b}
C {lab_pin.sym} 740 850 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 740 880 0 0 {name=l141 lab=vdd}
T {static gate switch} 750 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=Mgn2o W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 850 0 0 {name=l142 lab=gn2}
C {lab_pin.sym} 940 880 0 1 {name=l143 lab=icp1b}
C {lab_pin.sym} 980 910 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 980 880 0 0 {name=l145 lab=vss}
T {parks unused segment} 990 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=Msu W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 910 0 0 {name=l146 lab=xu}
C {lab_pin.sym} 1180 880 0 1 {name=l147 lab=upb}
C {lab_pin.sym} 1220 850 0 0 {name=l148 lab=pd}
C {lab_pin.sym} 1220 880 0 0 {name=l149 lab=vdd}
T {up switch to vcp} 1230 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=Msh W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 910 0 0 {name=l150 lab=vcp}
C {lab_pin.sym} 1420 880 0 1 {name=l151 lab=hold}
C {lab_pin.sym} 1460 850 0 0 {name=l152 lab=xu}
C {lab_pin.sym} 1460 880 0 0 {name=l153 lab=vdd}
T {hold blocks pumping} 1470 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=Msx W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 910 0 0 {name=l154 lab=xu}
C {lab_pin.sym} 1660 880 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1700 850 0 0 {name=l156 lab=pd}
C {lab_pin.sym} 1700 880 0 0 {name=l157 lab=vdd}
T {off, matches dump side} 1710 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Msd W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1130 0 0 {name=l158 lab=xr}
C {lab_pin.sym} -20 1100 0 1 {name=l159 lab=up}
C {lab_pin.sym} 20 1070 0 0 {name=l160 lab=pd}
C {lab_pin.sym} 20 1100 0 0 {name=l161 lab=vdd}
T {dumps to replica} 30 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1100 0 0 {name=Mse W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1130 0 0 {name=l162 lab=vrep}
C {lab_pin.sym} 220 1100 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 260 1070 0 0 {name=l164 lab=xr}
C {lab_pin.sym} 260 1100 0 0 {name=l165 lab=vdd}
T {always on, matches hold} 270 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=Msb W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1130 0 0 {name=l166 lab=xr}
C {lab_pin.sym} 460 1100 0 1 {name=l167 lab=holdb}
C {lab_pin.sym} 500 1070 0 0 {name=l168 lab=pd}
C {lab_pin.sym} 500 1100 0 0 {name=l169 lab=vdd}
T {dump kept on in hold} 510 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=Mtu W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1070 0 0 {name=l170 lab=xd}
C {lab_pin.sym} 700 1100 0 1 {name=l171 lab=dn}
C {lab_pin.sym} 740 1130 0 0 {name=l172 lab=nd}
C {lab_pin.sym} 740 1100 0 0 {name=l173 lab=vss}
T {down switch to vcp} 750 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1100 0 0 {name=Mth W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1070 0 0 {name=l174 lab=vcp}
C {lab_pin.sym} 940 1100 0 1 {name=l175 lab=holdb}
C {lab_pin.sym} 980 1130 0 0 {name=l176 lab=xd}
C {lab_pin.sym} 980 1100 0 0 {name=l177 lab=vss}
T {hold blocks pumping} 990 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=Mtx W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1070 0 0 {name=l178 lab=xd}
C {lab_pin.sym} 1180 1100 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1220 1130 0 0 {name=l180 lab=nd}
C {lab_pin.sym} 1220 1100 0 0 {name=l181 lab=vss}
T {off, matches dump side} 1230 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Mtd W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1070 0 0 {name=l182 lab=xs}
C {lab_pin.sym} 1420 1100 0 1 {name=l183 lab=dnb}
C {lab_pin.sym} 1460 1130 0 0 {name=l184 lab=nd}
C {lab_pin.sym} 1460 1100 0 0 {name=l185 lab=vss}
T {dumps from replica} 1470 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=Mte W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1070 0 0 {name=l186 lab=vrep}
C {lab_pin.sym} 1660 1100 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1700 1130 0 0 {name=l188 lab=xs}
C {lab_pin.sym} 1700 1100 0 0 {name=l189 lab=vss}
T {always on, matches hold} 1710 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Mtb W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1290 0 0 {name=l190 lab=xs}
C {lab_pin.sym} -20 1320 0 1 {name=l191 lab=hold}
C {lab_pin.sym} 20 1350 0 0 {name=l192 lab=nd}
C {lab_pin.sym} 20 1320 0 0 {name=l193 lab=vss}
T {dump kept on in hold} 30 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1320 0 0 {name=Crep model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 240 1290 0 0 {name=l194 lab=vrep}
C {lab_pin.sym} 240 1350 0 0 {name=l195 lab=vss}
T {dominant pole of replica} 270 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1320 0 0 {name=Mfix W=40 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1350 0 0 {name=l196 lab=vbn}
C {lab_pin.sym} 460 1320 0 1 {name=l197 lab=vbp}
C {lab_pin.sym} 500 1290 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 500 1320 0 0 {name=l199 lab=vdd}
T {unit current into diode} 510 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=Mdio W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1290 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 700 1320 0 1 {name=l201 lab=vbn}
C {lab_pin.sym} 740 1350 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 740 1320 0 0 {name=l203 lab=vss}
T {sink mirror diode} 750 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1320 0 0 {name=Mr1 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1290 0 0 {name=l204 lab=pa}
C {lab_pin.sym} 940 1320 0 1 {name=l205 lab=vcp}
C {lab_pin.sym} 980 1350 0 0 {name=l206 lab=tailn}
C {lab_pin.sym} 980 1320 0 0 {name=l207 lab=vss}
T {nmos pair, upper range} 990 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1320 0 0 {name=Mr2 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1290 0 0 {name=l208 lab=pb}
C {lab_pin.sym} 1180 1320 0 1 {name=l209 lab=vrep}
C {lab_pin.sym} 1220 1350 0 0 {name=l210 lab=tailn}
C {lab_pin.sym} 1220 1320 0 0 {name=l211 lab=vss}
T {nmos pair, upper range} 1230 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1320 0 0 {name=Mr3 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1350 0 0 {name=l212 lab=pa}
C {lab_pin.sym} 1420 1320 0 1 {name=l213 lab=pa}
C {lab_pin.sym} 1460 1290 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1460 1320 0 0 {name=l215 lab=vdd}
T {diode loads, low gain} 1470 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1320 0 0 {name=Mr4 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1350 0 0 {name=l216 lab=pb}
C {lab_pin.sym} 1660 1320 0 1 {name=l217 lab=pb}
C {lab_pin.sym} 1700 1290 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1700 1320 0 0 {name=l219 lab=vdd}
T {diode loads, low gain} 1710 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=Mr5 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 0 {name=l220 lab=vbn}
C {lab_pin.sym} -20 1540 0 1 {name=l221 lab=pb}
C {lab_pin.sym} 20 1510 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l223 lab=vdd}
T {gain k into diode} 30 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1540 0 0 {name=Mr6 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1570 0 0 {name=l224 lab=na}
C {lab_pin.sym} 220 1540 0 1 {name=l225 lab=pa}
C {lab_pin.sym} 260 1510 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 260 1540 0 0 {name=l227 lab=vdd}
T {gain k, folded} 270 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1540 0 0 {name=Mr7 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1510 0 0 {name=l228 lab=na}
C {lab_pin.sym} 460 1540 0 1 {name=l229 lab=na}
C {lab_pin.sym} 500 1570 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 500 1540 0 0 {name=l231 lab=vss}
T {unity fold mirror} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=Mr8 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1510 0 0 {name=l232 lab=vbn}
C {lab_pin.sym} 700 1540 0 1 {name=l233 lab=na}
C {lab_pin.sym} 740 1570 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 740 1540 0 0 {name=l235 lab=vss}
T {unity fold mirror} 750 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1540 0 0 {name=Mr9 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1570 0 0 {name=l236 lab=nc}
C {lab_pin.sym} 940 1540 0 1 {name=l237 lab=vcp}
C {lab_pin.sym} 980 1510 0 0 {name=l238 lab=tailp}
C {lab_pin.sym} 980 1540 0 0 {name=l239 lab=tailp}
T {pmos pair, lower range} 990 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1540 0 0 {name=Mr10 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1570 0 0 {name=l240 lab=ne}
C {lab_pin.sym} 1180 1540 0 1 {name=l241 lab=vrep}
C {lab_pin.sym} 1220 1510 0 0 {name=l242 lab=tailp}
C {lab_pin.sym} 1220 1540 0 0 {name=l243 lab=tailp}
T {pmos pair, lower range} 1230 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=Mr11 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1510 0 0 {name=l244 lab=nc}
C {lab_pin.sym} 1420 1540 0 1 {name=l245 lab=nc}
C {lab_pin.sym} 1460 1570 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1460 1540 0 0 {name=l247 lab=vss}
T {diode loads, low gain} 1470 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=Mr12 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1510 0 0 {name=l248 lab=ne}
C {lab_pin.sym} 1660 1540 0 1 {name=l249 lab=ne}
C {lab_pin.sym} 1700 1570 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1700 1540 0 0 {name=l251 lab=vss}
T {diode loads, low gain} 1710 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=Mr13 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 0 {name=l252 lab=pc}
C {lab_pin.sym} -20 1760 0 1 {name=l253 lab=nc}
C {lab_pin.sym} 20 1790 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l255 lab=vss}
T {gain k, folded} 30 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1760 0 0 {name=Mr14 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1790 0 0 {name=l256 lab=pc}
C {lab_pin.sym} 220 1760 0 1 {name=l257 lab=pc}
C {lab_pin.sym} 260 1730 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 260 1760 0 0 {name=l259 lab=vdd}
T {unity fold mirror} 270 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1760 0 0 {name=Mr15 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1790 0 0 {name=l260 lab=vbn}
C {lab_pin.sym} 460 1760 0 1 {name=l261 lab=pc}
C {lab_pin.sym} 500 1730 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 500 1760 0 0 {name=l263 lab=vdd}
T {unity fold mirror} 510 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=Mr16 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1730 0 0 {name=l264 lab=vbn}
C {lab_pin.sym} 700 1760 0 1 {name=l265 lab=ne}
C {lab_pin.sym} 740 1790 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 740 1760 0 0 {name=l267 lab=vss}
T {gain k from diode} 750 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1760 0 0 {name=Rh1 W=1 L=28.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1730 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 960 1790 0 0 {name=l269 lab=vhold}
C {lab_pin.sym} 940 1760 0 1 {name=l270 lab=vss}
T {9.5 kohm, 0.85 v divider} 990 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1760 0 0 {name=Rh2 W=1 L=24.99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1730 0 0 {name=l271 lab=vhold}
C {lab_pin.sym} 1200 1790 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 1180 1760 0 1 {name=l273 lab=vss}
T {8.5 kohm, 100 ua divider} 1230 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=Mh1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1730 0 0 {name=l274 lab=vcp}
C {lab_pin.sym} 1420 1760 0 1 {name=l275 lab=hold}
C {lab_pin.sym} 1460 1790 0 0 {name=l276 lab=vhold}
C {lab_pin.sym} 1460 1760 0 0 {name=l277 lab=vss}
T {connects vcp in hold} 1470 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1760 0 0 {name=Mh2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1790 0 0 {name=l278 lab=vcp}
C {lab_pin.sym} 1660 1760 0 1 {name=l279 lab=holdb}
C {lab_pin.sym} 1700 1730 0 0 {name=l280 lab=vhold}
C {lab_pin.sym} 1700 1760 0 0 {name=l281 lab=vdd}
T {low on resistance at 0.85 v} 1710 1800 0 0 0.2 0.2 {}
C {capa.sym} 0 1980 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 0 1950 0 0 {name=l282 lab=vbp}
C {lab_pin.sym} 0 2010 0 0 {name=l283 lab=vss}
T {wire load} 30 2020 0 0 0.2 0.2 {}
C {capa.sym} 240 1980 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 240 1950 0 0 {name=l284 lab=vbn}
C {lab_pin.sym} 240 2010 0 0 {name=l285 lab=vss}
T {wire load} 270 2020 0 0 0.2 0.2 {}
C {capa.sym} 480 1980 0 0 {name=Cw3 m=1 value=15f}
C {lab_pin.sym} 480 1950 0 0 {name=l286 lab=pd}
C {lab_pin.sym} 480 2010 0 0 {name=l287 lab=vss}
T {wire load} 510 2020 0 0 0.2 0.2 {}
C {capa.sym} 720 1980 0 0 {name=Cw4 m=1 value=15f}
C {lab_pin.sym} 720 1950 0 0 {name=l288 lab=nd}
C {lab_pin.sym} 720 2010 0 0 {name=l289 lab=vss}
T {wire load} 750 2020 0 0 0.2 0.2 {}
C {capa.sym} 960 1980 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 960 1950 0 0 {name=l290 lab=vrep}
C {lab_pin.sym} 960 2010 0 0 {name=l291 lab=vss}
T {wire load} 990 2020 0 0 0.2 0.2 {}
C {capa.sym} 1200 1980 0 0 {name=Cw6 m=1 value=10f}
C {lab_pin.sym} 1200 1950 0 0 {name=l292 lab=vcp}
C {lab_pin.sym} 1200 2010 0 0 {name=l293 lab=vss}
T {wire load} 1230 2020 0 0 0.2 0.2 {}
C {capa.sym} 1440 1980 0 0 {name=Cw7 m=1 value=3f}
C {lab_pin.sym} 1440 1950 0 0 {name=l294 lab=xu}
C {lab_pin.sym} 1440 2010 0 0 {name=l295 lab=vss}
T {wire load} 1470 2020 0 0 0.2 0.2 {}
C {capa.sym} 1680 1980 0 0 {name=Cw8 m=1 value=3f}
C {lab_pin.sym} 1680 1950 0 0 {name=l296 lab=xd}
C {lab_pin.sym} 1680 2010 0 0 {name=l297 lab=vss}
T {wire load} 1710 2020 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=Cw9 m=1 value=3f}
C {lab_pin.sym} 0 2170 0 0 {name=l298 lab=xr}
C {lab_pin.sym} 0 2230 0 0 {name=l299 lab=vss}
T {wire load} 30 2240 0 0 0.2 0.2 {}
C {capa.sym} 240 2200 0 0 {name=Cw10 m=1 value=3f}
C {lab_pin.sym} 240 2170 0 0 {name=l300 lab=xs}
C {lab_pin.sym} 240 2230 0 0 {name=l301 lab=vss}
T {wire load} 270 2240 0 0 0.2 0.2 {}
C {capa.sym} 480 2200 0 0 {name=Cw11 m=1 value=3f}
C {lab_pin.sym} 480 2170 0 0 {name=l302 lab=vr}
C {lab_pin.sym} 480 2230 0 0 {name=l303 lab=vss}
T {wire load} 510 2240 0 0 0.2 0.2 {}
