v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -560 0 0 {name=p4 lab=fb}
C {opin.sym} -600 -600 0 0 {name=p5 lab=up}
C {opin.sym} -600 -640 0 0 {name=p6 lab=upb}
C {opin.sym} -600 -680 0 0 {name=p7 lab=dn}
C {opin.sym} -600 -720 0 0 {name=p8 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mu1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=su}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {precharged tspc stage} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=Mu2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=xu}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=ref}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=su}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
T {stacked precharge, fast} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=Mu3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=xu}
C {lab_pin.sym} 460 0 0 1 {name=l10 lab=rst}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {fast reset of x} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Mu4 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l13 lab=yu}
C {lab_pin.sym} 700 0 0 1 {name=l14 lab=xu}
C {lab_pin.sym} 740 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
T {evaluates on clock edge} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mu5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=yu}
C {lab_pin.sym} 940 0 0 1 {name=l18 lab=ref}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=tu}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
T {short clock to flag} 990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mu6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=tu}
C {lab_pin.sym} 1180 0 0 1 {name=l22 lab=xu}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {stack matches clock device} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mu7p W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 30 0 0 {name=l25 lab=qu}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=yu}
C {lab_pin.sym} 1460 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {flag drives reset and outputs} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mu7n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=qu}
C {lab_pin.sym} 1660 0 0 1 {name=l30 lab=yu}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
T {balanced edges} 1710 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Md1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=sd}
C {lab_pin.sym} -20 220 0 1 {name=l34 lab=rst}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=vdd}
T {precharged tspc stage} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 220 0 0 {name=Md2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 250 0 0 {name=l37 lab=xd}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=fb}
C {lab_pin.sym} 260 190 0 0 {name=l39 lab=sd}
C {lab_pin.sym} 260 220 0 0 {name=l40 lab=vdd}
T {stacked precharge, fast} 270 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=Md3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 190 0 0 {name=l41 lab=xd}
C {lab_pin.sym} 460 220 0 1 {name=l42 lab=rst}
C {lab_pin.sym} 500 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l44 lab=vss}
T {fast reset of x} 510 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=Md4 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 250 0 0 {name=l45 lab=yd}
C {lab_pin.sym} 700 220 0 1 {name=l46 lab=xd}
C {lab_pin.sym} 740 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 740 220 0 0 {name=l48 lab=vdd}
T {evaluates on clock edge} 750 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=Md5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 190 0 0 {name=l49 lab=yd}
C {lab_pin.sym} 940 220 0 1 {name=l50 lab=fb}
C {lab_pin.sym} 980 250 0 0 {name=l51 lab=td}
C {lab_pin.sym} 980 220 0 0 {name=l52 lab=vss}
T {short clock to flag} 990 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=Md6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 190 0 0 {name=l53 lab=td}
C {lab_pin.sym} 1180 220 0 1 {name=l54 lab=xd}
C {lab_pin.sym} 1220 250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=l56 lab=vss}
T {stack matches clock device} 1230 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=Md7p W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 250 0 0 {name=l57 lab=qd}
C {lab_pin.sym} 1420 220 0 1 {name=l58 lab=yd}
C {lab_pin.sym} 1460 190 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l60 lab=vdd}
T {flag drives reset and outputs} 1470 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=Md7n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 190 0 0 {name=l61 lab=qd}
C {lab_pin.sym} 1660 220 0 1 {name=l62 lab=yd}
C {lab_pin.sym} 1700 250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1700 220 0 0 {name=l64 lab=vss}
T {balanced edges} 1710 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mr1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=rm}
C {lab_pin.sym} -20 440 0 1 {name=l66 lab=yu}
C {lab_pin.sym} 20 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=vdd}
T {reset nor, sets delay} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 440 0 0 {name=Mr2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 470 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 220 440 0 1 {name=l70 lab=yd}
C {lab_pin.sym} 260 410 0 0 {name=l71 lab=rm}
C {lab_pin.sym} 260 440 0 0 {name=l72 lab=vdd}
T {reset nor, sets delay} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 440 0 0 {name=Mr3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 410 0 0 {name=l73 lab=rst}
C {lab_pin.sym} 460 440 0 1 {name=l74 lab=yu}
C {lab_pin.sym} 500 470 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 500 440 0 0 {name=l76 lab=vss}
T {releases reset quickly} 510 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=Mr4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 410 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 700 440 0 1 {name=l78 lab=yd}
C {lab_pin.sym} 740 470 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l80 lab=vss}
T {releases reset quickly} 750 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=Mu8p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 470 0 0 {name=l81 lab=mu}
C {lab_pin.sym} 940 440 0 1 {name=l82 lab=qu}
C {lab_pin.sym} 980 410 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 980 440 0 0 {name=l84 lab=vdd}
T {output pair matched} 990 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=Mu8n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 410 0 0 {name=l85 lab=mu}
C {lab_pin.sym} 1180 440 0 1 {name=l86 lab=qu}
C {lab_pin.sym} 1220 470 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l88 lab=vss}
T {balanced edges} 1230 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=Muap W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 470 0 0 {name=l89 lab=up}
C {lab_pin.sym} 1420 440 0 1 {name=l90 lab=mu}
C {lab_pin.sym} 1460 410 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1460 440 0 0 {name=l92 lab=vdd}
T {drives pmos pump switch} 1470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=Muan W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 410 0 0 {name=l93 lab=up}
C {lab_pin.sym} 1660 440 0 1 {name=l94 lab=mu}
C {lab_pin.sym} 1700 470 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1700 440 0 0 {name=l96 lab=vss}
T {balanced edges} 1710 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mub W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=cu}
C {lab_pin.sym} -20 660 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=qu}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=vss}
T {pass gate matches inverter} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 660 0 0 {name=Muc W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 690 0 0 {name=l101 lab=cu}
C {lab_pin.sym} 220 660 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 260 630 0 0 {name=l103 lab=qu}
C {lab_pin.sym} 260 660 0 0 {name=l104 lab=vdd}
T {pass gate, always on} 270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 660 0 0 {name=Muep W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 690 0 0 {name=l105 lab=upb}
C {lab_pin.sym} 460 660 0 1 {name=l106 lab=cu}
C {lab_pin.sym} 500 630 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 500 660 0 0 {name=l108 lab=vdd}
T {same as true output} 510 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=Muen W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 630 0 0 {name=l109 lab=upb}
C {lab_pin.sym} 700 660 0 1 {name=l110 lab=cu}
C {lab_pin.sym} 740 690 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 740 660 0 0 {name=l112 lab=vss}
T {balanced edges} 750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=Md8p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 690 0 0 {name=l113 lab=md}
C {lab_pin.sym} 940 660 0 1 {name=l114 lab=qd}
C {lab_pin.sym} 980 630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 980 660 0 0 {name=l116 lab=vdd}
T {output pair matched} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=Md8n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 630 0 0 {name=l117 lab=md}
C {lab_pin.sym} 1180 660 0 1 {name=l118 lab=qd}
C {lab_pin.sym} 1220 690 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1220 660 0 0 {name=l120 lab=vss}
T {balanced edges} 1230 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=Mdap W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 690 0 0 {name=l121 lab=dn}
C {lab_pin.sym} 1420 660 0 1 {name=l122 lab=md}
C {lab_pin.sym} 1460 630 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1460 660 0 0 {name=l124 lab=vdd}
T {smaller, nmos switch load} 1470 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=Mdan W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 630 0 0 {name=l125 lab=dn}
C {lab_pin.sym} 1660 660 0 1 {name=l126 lab=md}
C {lab_pin.sym} 1700 690 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1700 660 0 0 {name=l128 lab=vss}
T {balanced edges} 1710 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mdb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 0 {name=l129 lab=cd}
C {lab_pin.sym} -20 880 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 20 910 0 0 {name=l131 lab=qd}
C {lab_pin.sym} 20 880 0 0 {name=l132 lab=vss}
T {pass gate matches inverter} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 880 0 0 {name=Mdc W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 910 0 0 {name=l133 lab=cd}
C {lab_pin.sym} 220 880 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 260 850 0 0 {name=l135 lab=qd}
C {lab_pin.sym} 260 880 0 0 {name=l136 lab=vdd}
T {pass gate, always on} 270 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 880 0 0 {name=Mdep W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 910 0 0 {name=l137 lab=dnb}
C {lab_pin.sym} 460 880 0 1 {name=l138 lab=cd}
C {lab_pin.sym} 500 850 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 500 880 0 0 {name=l140 lab=vdd}
T {same as true output} 510 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=Mden W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 850 0 0 {name=l141 lab=dnb}
C {lab_pin.sym} 700 880 0 1 {name=l142 lab=cd}
C {lab_pin.sym} 740 910 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 740 880 0 0 {name=l144 lab=vss}
T {balanced edges} 750 920 0 0 0.2 0.2 {}
C {capa.sym} 960 880 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 960 850 0 0 {name=l145 lab=xu}
C {lab_pin.sym} 960 910 0 0 {name=l146 lab=vss}
T {wire load} 990 920 0 0 0.2 0.2 {}
C {capa.sym} 1200 880 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1200 850 0 0 {name=l147 lab=xd}
C {lab_pin.sym} 1200 910 0 0 {name=l148 lab=vss}
T {wire load} 1230 920 0 0 0.2 0.2 {}
C {capa.sym} 1440 880 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 1440 850 0 0 {name=l149 lab=yu}
C {lab_pin.sym} 1440 910 0 0 {name=l150 lab=vss}
T {wire load} 1470 920 0 0 0.2 0.2 {}
C {capa.sym} 1680 880 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 1680 850 0 0 {name=l151 lab=yd}
C {lab_pin.sym} 1680 910 0 0 {name=l152 lab=vss}
T {wire load} 1710 920 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 0 1070 0 0 {name=l153 lab=qu}
C {lab_pin.sym} 0 1130 0 0 {name=l154 lab=vss}
T {wire load} 30 1140 0 0 0.2 0.2 {}
C {capa.sym} 240 1100 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 240 1070 0 0 {name=l155 lab=qd}
C {lab_pin.sym} 240 1130 0 0 {name=l156 lab=vss}
T {wire load} 270 1140 0 0 0.2 0.2 {}
C {capa.sym} 480 1100 0 0 {name=Cw7 m=1 value=3f}
C {lab_pin.sym} 480 1070 0 0 {name=l157 lab=rst}
C {lab_pin.sym} 480 1130 0 0 {name=l158 lab=vss}
T {wire load} 510 1140 0 0 0.2 0.2 {}
C {capa.sym} 720 1100 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 720 1070 0 0 {name=l159 lab=up}
C {lab_pin.sym} 720 1130 0 0 {name=l160 lab=vss}
T {wire load} 750 1140 0 0 0.2 0.2 {}
C {capa.sym} 960 1100 0 0 {name=Cw9 m=1 value=5f}
C {lab_pin.sym} 960 1070 0 0 {name=l161 lab=upb}
C {lab_pin.sym} 960 1130 0 0 {name=l162 lab=vss}
T {wire load} 990 1140 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 1200 1070 0 0 {name=l163 lab=dn}
C {lab_pin.sym} 1200 1130 0 0 {name=l164 lab=vss}
T {wire load} 1230 1140 0 0 0.2 0.2 {}
C {capa.sym} 1440 1100 0 0 {name=Cw11 m=1 value=5f}
C {lab_pin.sym} 1440 1070 0 0 {name=l165 lab=dnb}
C {lab_pin.sym} 1440 1130 0 0 {name=l166 lab=vss}
T {wire load} 1470 1140 0 0 0.2 0.2 {}
