v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vreg}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=vss}
T {receiver} -200 -200 0 0 0.3 0.3 {}
T {delay matched to the fb path's VREG slope} 300 -200 0 0 0.3 0.3 {}
T {driver} 1500 -200 0 0 0.3 0.3 {}
T {trip near 0.9 v} -20 -120 0 0 0.2 0.2 {}
T {weak, raises trip point} -20 230 0 0 0.2 0.2 {}
T {as div8's flop stages} 280 -120 0 0 0.2 0.2 {}
T {gate load, trimmed so} 500 230 0 0 0.2 0.2 {}
T {the delay tracks the fb} 500 250 0 0 0.2 0.2 {}
T {path's VREG slope} 500 270 0 0 0.2 0.2 {}
T {as div8's flop stages} 580 -120 0 0 0.2 0.2 {}
T {gate load, trimmed so} 800 230 0 0 0.2 0.2 {}
T {the delay tracks the fb} 800 250 0 0 0.2 0.2 {}
T {path's VREG slope} 800 270 0 0 0.2 0.2 {}
T {as div8's flop stages} 880 -120 0 0 0.2 0.2 {}
T {gate load, trimmed so} 1100 230 0 0 0.2 0.2 {}
T {the delay tracks the fb} 1100 250 0 0 0.2 0.2 {}
T {path's VREG slope} 1100 270 0 0 0.2 0.2 {}
T {as div8's flop stages} 1180 -120 0 0 0.2 0.2 {}
T {gate load, trimmed so} 1400 230 0 0 0.2 0.2 {}
T {the delay tracks the fb} 1400 250 0 0 0.2 0.2 {}
T {path's VREG slope} 1400 270 0 0 0.2 0.2 {}
T {same as div8's output} 1480 -120 0 0 0.2 0.2 {}
T {driver} 1480 -100 0 0 0.2 0.2 {}
T {wire load} -160 190 0 0 0.2 0.2 {}
T {wire load} 1590 110 0 0 0.2 0.2 {}
C {ipin.sym} -200 60 0 0 {name=p3 lab=in}
N -200 60 -130 60 {lab=in}
N -130 60 -20 60 {lab=in}
N -130 60 -130 100 {lab=in}
C {capa.sym} -130 130 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} -130 160 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M1p W=8 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 120 0 0 {name=M1n W=1.6 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -30 20 -50 {lab=vreg}
C {lab_pin.sym} 20 -50 0 0 {name=l2 lab=vreg}
N 20 150 20 170 {lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=vss}
N 20 30 20 60 {lab=inb}
N 20 60 20 90 {lab=inb}
N -20 0 -20 60 {lab=in}
N -20 60 -20 120 {lab=in}
N 20 60 70 60 {lab=inb}
N 70 60 70 100 {lab=inb}
C {capa.sym} 70 130 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 70 160 0 0 {name=l4 lab=vss}
N 70 60 280 60 {lab=inb}
C {sky130_fd_pr/pfet3_01v8.sym} 300 0 0 0 {name=Md1p W=1 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 300 120 0 0 {name=Md1n W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 -30 320 -50 {lab=vreg}
C {lab_pin.sym} 320 -50 0 0 {name=l5 lab=vreg}
N 320 150 320 170 {lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l6 lab=vss}
N 320 30 320 60 {lab=d1}
N 320 60 320 90 {lab=d1}
N 280 0 280 60 {lab=inb}
N 280 60 280 120 {lab=inb}
N 320 60 370 60 {lab=d1}
N 370 60 370 100 {lab=d1}
C {capa.sym} 370 130 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 370 160 0 0 {name=l7 lab=vss}
N 370 60 430 60 {lab=d1}
N 430 60 580 60 {lab=d1}
N 430 60 430 260 {lab=d1}
C {sky130_fd_pr/pfet3_01v8.sym} 450 260 0 0 {name=Ml1p W=5.0 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 450 380 0 0 {name=Ml1n W=2.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 470 230 470 210 {lab=vreg}
C {lab_pin.sym} 470 210 0 0 {name=l8 lab=vreg}
N 470 410 470 430 {lab=vss}
C {lab_pin.sym} 470 430 0 0 {name=l9 lab=vss}
N 470 290 470 320 {lab=load1}
N 470 320 470 350 {lab=load1}
N 430 260 430 320 {lab=d1}
N 430 320 430 380 {lab=d1}
C {lab_pin.sym} 470 320 0 1 {name=l10 lab=load1}
C {sky130_fd_pr/pfet3_01v8.sym} 600 0 0 0 {name=Md2p W=1 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 600 120 0 0 {name=Md2n W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 -30 620 -50 {lab=vreg}
C {lab_pin.sym} 620 -50 0 0 {name=l11 lab=vreg}
N 620 150 620 170 {lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l12 lab=vss}
N 620 30 620 60 {lab=d2}
N 620 60 620 90 {lab=d2}
N 580 0 580 60 {lab=d1}
N 580 60 580 120 {lab=d1}
N 620 60 670 60 {lab=d2}
N 670 60 670 100 {lab=d2}
C {capa.sym} 670 130 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 670 160 0 0 {name=l13 lab=vss}
N 670 60 730 60 {lab=d2}
N 730 60 880 60 {lab=d2}
N 730 60 730 260 {lab=d2}
C {sky130_fd_pr/pfet3_01v8.sym} 750 260 0 0 {name=Ml2p W=5.0 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 750 380 0 0 {name=Ml2n W=2.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 770 230 770 210 {lab=vreg}
C {lab_pin.sym} 770 210 0 0 {name=l14 lab=vreg}
N 770 410 770 430 {lab=vss}
C {lab_pin.sym} 770 430 0 0 {name=l15 lab=vss}
N 770 290 770 320 {lab=load2}
N 770 320 770 350 {lab=load2}
N 730 260 730 320 {lab=d2}
N 730 320 730 380 {lab=d2}
C {lab_pin.sym} 770 320 0 1 {name=l16 lab=load2}
C {sky130_fd_pr/pfet3_01v8.sym} 900 0 0 0 {name=Md3p W=1 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 900 120 0 0 {name=Md3n W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 920 -30 920 -50 {lab=vreg}
C {lab_pin.sym} 920 -50 0 0 {name=l17 lab=vreg}
N 920 150 920 170 {lab=vss}
C {lab_pin.sym} 920 170 0 0 {name=l18 lab=vss}
N 920 30 920 60 {lab=d3}
N 920 60 920 90 {lab=d3}
N 880 0 880 60 {lab=d2}
N 880 60 880 120 {lab=d2}
N 920 60 970 60 {lab=d3}
N 970 60 970 100 {lab=d3}
C {capa.sym} 970 130 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 970 160 0 0 {name=l19 lab=vss}
N 970 60 1030 60 {lab=d3}
N 1030 60 1180 60 {lab=d3}
N 1030 60 1030 260 {lab=d3}
C {sky130_fd_pr/pfet3_01v8.sym} 1050 260 0 0 {name=Ml3p W=5.0 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1050 380 0 0 {name=Ml3n W=2.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1070 230 1070 210 {lab=vreg}
C {lab_pin.sym} 1070 210 0 0 {name=l20 lab=vreg}
N 1070 410 1070 430 {lab=vss}
C {lab_pin.sym} 1070 430 0 0 {name=l21 lab=vss}
N 1070 290 1070 320 {lab=load3}
N 1070 320 1070 350 {lab=load3}
N 1030 260 1030 320 {lab=d3}
N 1030 320 1030 380 {lab=d3}
C {lab_pin.sym} 1070 320 0 1 {name=l22 lab=load3}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 0 0 0 {name=Md4p W=1 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 120 0 0 {name=Md4n W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 -30 1220 -50 {lab=vreg}
C {lab_pin.sym} 1220 -50 0 0 {name=l23 lab=vreg}
N 1220 150 1220 170 {lab=vss}
C {lab_pin.sym} 1220 170 0 0 {name=l24 lab=vss}
N 1220 30 1220 60 {lab=d4}
N 1220 60 1220 90 {lab=d4}
N 1180 0 1180 60 {lab=d3}
N 1180 60 1180 120 {lab=d3}
N 1220 60 1270 60 {lab=d4}
N 1270 60 1270 100 {lab=d4}
C {capa.sym} 1270 130 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 1270 160 0 0 {name=l25 lab=vss}
N 1270 60 1330 60 {lab=d4}
N 1330 60 1480 60 {lab=d4}
N 1330 60 1330 260 {lab=d4}
C {sky130_fd_pr/pfet3_01v8.sym} 1350 260 0 0 {name=Ml4p W=5.0 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1350 380 0 0 {name=Ml4n W=2.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1370 230 1370 210 {lab=vreg}
C {lab_pin.sym} 1370 210 0 0 {name=l26 lab=vreg}
N 1370 410 1370 430 {lab=vss}
C {lab_pin.sym} 1370 430 0 0 {name=l27 lab=vss}
N 1370 290 1370 320 {lab=load4}
N 1370 320 1370 350 {lab=load4}
N 1330 260 1330 320 {lab=d4}
N 1330 320 1330 380 {lab=d4}
C {lab_pin.sym} 1370 320 0 1 {name=l28 lab=load4}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 0 0 0 {name=M3p W=2 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 120 0 0 {name=M3n W=1 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1520 -30 1520 -50 {lab=vreg}
C {lab_pin.sym} 1520 -50 0 0 {name=l29 lab=vreg}
N 1520 150 1520 170 {lab=vss}
C {lab_pin.sym} 1520 170 0 0 {name=l30 lab=vss}
N 1520 30 1520 60 {lab=out}
N 1520 60 1520 90 {lab=out}
N 1480 0 1480 60 {lab=d4}
N 1480 60 1480 120 {lab=d4}
N 1520 60 1570 60 {lab=out}
N 1570 60 1650 60 {lab=out}
N 1570 60 1570 100 {lab=out}
C {capa.sym} 1570 130 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 1570 160 0 0 {name=l31 lab=vss}
C {opin.sym} 1650 60 0 0 {name=p4 lab=out}
