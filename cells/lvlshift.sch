v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=vreg}
C {iopin.sym} -100 -260 0 1 {name=p2 lab=vdd}
C {iopin.sym} -100 -220 0 1 {name=p3 lab=vss}
T {input side, VREG} 0 -220 0 0 0.3 0.3 {}
T {latch, VDD} 360 -220 0 0 0.3 0.3 {}
T {output, VDD} 860 -220 0 0 0.3 0.3 {}
T {input side inverter} 130 -40 0 0 0.2 0.2 {}
T {balanced edges} 130 150 0 0 0.2 0.2 {}
T {weak latch pmos} 300 -70 0 0 0.2 0.2 {}
T {weak latch pmos} 690 -70 0 0 0.2 0.2 {}
T {pull down beats latch} 430 150 0 0 0.2 0.2 {}
T {pull down beats latch} 670 150 0 0 0.2 0.2 {}
T {drives pfd and wiring} 930 -40 0 0 0.2 0.2 {}
T {balanced edges} 930 150 0 0 0.2 0.2 {}
T {balances latch load} 930 260 0 0 0.2 0.2 {}
T {balanced edges} 930 450 0 0 0.2 0.2 {}
T {wire load} 220 160 0 0 0.2 0.2 {}
T {wire load} 500 160 0 0 0.2 0.2 {}
T {wire load} 800 360 0 0 0.2 0.2 {}
T {wire load} 1000 160 0 0 0.2 0.2 {}
C {ipin.sym} -100 60 0 0 {name=p4 lab=in}
N -100 60 20 60 {lab=in}
N 20 60 80 60 {lab=in}
C {sky130_fd_pr/pfet3_01v8.sym} 100 0 0 0 {name=M1p W=2 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 100 120 0 0 {name=M1n W=1 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 -30 120 -50 {lab=vreg}
C {lab_pin.sym} 120 -50 0 0 {name=l1 lab=vreg}
N 120 150 120 170 {lab=vss}
C {lab_pin.sym} 120 170 0 0 {name=l2 lab=vss}
N 120 30 120 60 {lab=inb}
N 120 60 120 90 {lab=inb}
N 80 0 80 60 {lab=in}
N 80 60 80 120 {lab=in}
N 120 60 200 60 {lab=inb}
N 200 60 240 60 {lab=inb}
N 200 60 200 100 {lab=inb}
C {capa.sym} 200 130 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 200 160 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 400 0 0 0 {name=M5 W=0.8 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 400 120 0 0 {name=M3 W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 640 0 0 0 {name=M6 W=0.8 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 640 120 0 0 {name=M4 W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 -30 420 -50 {lab=vdd}
C {lab_pin.sym} 420 -50 0 0 {name=l4 lab=vdd}
N 420 150 420 170 {lab=vss}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=vss}
N 660 -30 660 -50 {lab=vdd}
C {lab_pin.sym} 660 -50 0 0 {name=l6 lab=vdd}
N 660 150 660 170 {lab=vss}
C {lab_pin.sym} 660 170 0 0 {name=l7 lab=vss}
N 420 30 420 60 {lab=a}
N 420 60 420 90 {lab=a}
N 660 30 660 60 {lab=b}
N 660 60 660 90 {lab=b}
N 20 60 20 240 {lab=in}
N 20 240 360 240 {lab=in}
N 360 240 360 120 {lab=in}
N 360 120 380 120 {lab=in}
N 240 60 240 200 {lab=inb}
N 240 200 600 200 {lab=inb}
N 600 200 600 120 {lab=inb}
N 600 120 620 120 {lab=inb}
N 420 60 480 60 {lab=a}
N 480 60 540 60 {lab=a}
N 480 60 480 100 {lab=a}
C {capa.sym} 480 130 0 0 {name=Cw2 m=1 value=1.5f}
C {lab_pin.sym} 480 160 0 0 {name=l8 lab=vss}
N 540 60 540 0 {lab=a}
N 540 0 620 0 {lab=a}
N 540 0 540 -120 {lab=a}
N 540 -120 860 -120 {lab=a}
N 860 -120 860 60 {lab=a}
N 860 60 880 60 {lab=a}
N 660 60 720 60 {lab=b}
N 720 60 720 -90 {lab=b}
N 720 -90 360 -90 {lab=b}
N 360 -90 360 0 {lab=b}
N 360 0 380 0 {lab=b}
N 720 60 720 280 {lab=b}
N 720 280 720 360 {lab=b}
N 720 360 880 360 {lab=b}
N 720 280 780 280 {lab=b}
C {capa.sym} 780 310 0 0 {name=Cw3 m=1 value=1.5f}
C {lab_pin.sym} 780 340 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 900 0 0 0 {name=M7p W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 900 120 0 0 {name=M7n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 0 0 {name=l10 lab=vdd}
N 920 150 920 170 {lab=vss}
C {lab_pin.sym} 920 170 0 0 {name=l11 lab=vss}
N 920 30 920 60 {lab=out}
N 920 60 920 90 {lab=out}
N 880 0 880 60 {lab=a}
N 880 60 880 120 {lab=a}
N 920 60 980 60 {lab=out}
N 980 60 1060 60 {lab=out}
N 980 60 980 100 {lab=out}
C {capa.sym} 980 130 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 980 160 0 0 {name=l12 lab=vss}
C {opin.sym} 1060 60 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 900 300 0 0 {name=M9p W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 900 420 0 0 {name=M9n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 920 270 920 250 {lab=vdd}
C {lab_pin.sym} 920 250 0 0 {name=l13 lab=vdd}
N 920 450 920 470 {lab=vss}
C {lab_pin.sym} 920 470 0 0 {name=l14 lab=vss}
N 920 330 920 360 {lab=bdummy}
N 920 360 920 390 {lab=bdummy}
N 880 300 880 360 {lab=b}
N 880 360 880 420 {lab=b}
C {lab_pin.sym} 920 360 0 1 {name=l15 lab=bdummy}
