v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -240 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=stack1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q_n}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vreg}
T {stacked pull-up} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=first}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=stack1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vreg}
T {stacked pull-up} 230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=first}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=q_n}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {light pull-down} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=second}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vreg}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vreg}
T {precharge} 630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=second}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=first}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=stack2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {evaluate stack} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=stack2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {evaluate stack} 1030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=q_n}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=second}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vreg}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vreg}
T {output pull-up} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=q_n}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=stack3}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {output stack} 1430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=stack3}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=second}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {output stack} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MB1P W=1.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=buffer}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=q_n}
C {lab_pin.sym} 220 170 0 0 {name=l39 lab=vreg}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vreg}
T {light load on q_n} 230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MB1N W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=buffer}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=q_n}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
T {light load on q_n} 430 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MB2P W=4.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=buffer}
C {lab_pin.sym} 620 170 0 0 {name=l47 lab=vreg}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vreg}
T {drives div2 and clkbuf} 630 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MB2N W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=out}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=buffer}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
T {drives div2 and clkbuf} 830 130 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1000 170 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 1000 230 0 0 {name=l54 lab=vss}
T {wire load} 1030 130 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1200 170 0 0 {name=l55 lab=first}
C {lab_pin.sym} 1200 230 0 0 {name=l56 lab=vss}
T {wire load} 1230 130 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 1400 170 0 0 {name=l57 lab=second}
C {lab_pin.sym} 1400 230 0 0 {name=l58 lab=vss}
T {wire load} 1430 130 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 0 370 0 0 {name=l59 lab=q_n}
C {lab_pin.sym} 0 430 0 0 {name=l60 lab=vss}
T {wire load} 30 330 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 200 370 0 0 {name=l61 lab=buffer}
C {lab_pin.sym} 200 430 0 0 {name=l62 lab=vss}
T {wire load} 230 330 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 400 370 0 0 {name=l63 lab=out}
C {lab_pin.sym} 400 430 0 0 {name=l64 lab=vss}
T {wire load} 430 330 0 0 0.2 0.2 {}
