v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -40 -420 0 0 0.3 0.3 {}
T {precharge and evaluate} 220 -420 0 0 0.3 0.3 {}
T {output stage} 500 -420 0 0 0.3 0.3 {}
T {output buffer} 740 -420 0 0 0.3 0.3 {}
T {2.5 um stack settles} 40 -260 0 0 0.2 0.2 {}
T {in half a 5 GHz cycle} 40 -245 0 0 0.2 0.2 {}
T {unclocked pull-down,} 40 50 0 0 0.2 0.2 {}
T {light load on q_n} 40 65 0 0 0.2 0.2 {}
T {2.5 um precharges in} 300 -200 0 0 0.2 0.2 {}
T {half a cycle at ss, -40 C} 300 -185 0 0 0.2 0.2 {}
T {2 um lvt stack discharges} 300 140 0 0 0.2 0.2 {}
T {second in half a cycle} 300 155 0 0 0.2 0.2 {}
T {4.2 um, q_n rises in} 560 -200 0 0 0.2 0.2 {}
T {time at ss, -40 C} 560 -185 0 0 0.2 0.2 {}
T {one stage to fall} 560 140 0 0 0.2 0.2 {}
T {skewed to the rising} 820 -200 0 0 0.2 0.2 {}
T {edge for duty, light} 820 -185 0 0 0.2 0.2 {}
T {load on q_n} 820 -170 0 0 0.2 0.2 {}
T {drives the second div2,} 1080 -200 0 0 0.2 0.2 {}
T {clkbuf and retiming flop} 1080 -185 0 0 0.2 0.2 {}
N 20 -230 20 -260 {lab=vreg}
N 20 -170 20 -155 {lab=stack1}
N 20 -155 20 -140 {lab=stack1}
N 20 -80 20 -50 {lab=first}
N 20 -50 20 -20 {lab=first}
N 20 40 20 70 {lab=vss}
N 640 -50 640 -300 {lab=q_n}
N 640 -300 300 -300 {lab=q_n}
N 300 -300 -60 -300 {lab=q_n}
N -60 -300 -60 -200 {lab=q_n}
N -60 -200 -60 10 {lab=q_n}
N -60 -200 -20 -200 {lab=q_n}
N -60 10 -20 10 {lab=q_n}
N -200 200 -100 200 {lab=clk}
N -100 200 -100 -110 {lab=clk}
N -100 -110 -20 -110 {lab=clk}
N -100 200 220 200 {lab=clk}
N 220 200 480 200 {lab=clk}
N 220 200 220 100 {lab=clk}
N 220 100 240 100 {lab=clk}
N 220 100 220 -110 {lab=clk}
N 220 -110 240 -110 {lab=clk}
N 480 200 480 10 {lab=clk}
N 480 10 500 10 {lab=clk}
N 20 -50 100 -50 {lab=first}
N 100 -50 160 -50 {lab=first}
N 160 -50 160 10 {lab=first}
N 160 10 240 10 {lab=first}
N 280 -140 280 -170 {lab=vreg}
N 280 -80 280 -50 {lab=second}
N 280 -50 280 -20 {lab=second}
N 280 40 280 55 {lab=stack2}
N 280 55 280 70 {lab=stack2}
N 280 130 280 160 {lab=vss}
N 280 -50 360 -50 {lab=second}
N 360 -50 440 -50 {lab=second}
N 440 -50 440 -110 {lab=second}
N 440 -110 500 -110 {lab=second}
N 440 -50 440 100 {lab=second}
N 440 100 500 100 {lab=second}
N 540 -140 540 -170 {lab=vreg}
N 540 -80 540 -50 {lab=q_n}
N 540 -50 540 -20 {lab=q_n}
N 540 40 540 55 {lab=stack3}
N 540 55 540 70 {lab=stack3}
N 540 130 540 160 {lab=vss}
N 540 -50 640 -50 {lab=q_n}
N 640 -50 720 -50 {lab=q_n}
N 720 -50 720 -110 {lab=q_n}
N 720 -110 760 -110 {lab=q_n}
N 720 -50 720 10 {lab=q_n}
N 720 10 760 10 {lab=q_n}
N 800 -140 800 -170 {lab=vreg}
N 800 -80 800 -50 {lab=buffer}
N 800 -50 800 -20 {lab=buffer}
N 800 40 800 70 {lab=vss}
N 800 -50 900 -50 {lab=buffer}
N 900 -50 980 -50 {lab=buffer}
N 980 -50 980 -110 {lab=buffer}
N 980 -110 1020 -110 {lab=buffer}
N 980 -50 980 10 {lab=buffer}
N 980 10 1020 10 {lab=buffer}
N 1060 -140 1060 -170 {lab=vreg}
N 1060 -80 1060 -50 {lab=out}
N 1060 -50 1060 -20 {lab=out}
N 1060 40 1060 70 {lab=vss}
N 1060 -50 1160 -50 {lab=out}
C {iopin.sym} -240 -380 0 1 {name=p1 lab=vreg}
C {iopin.sym} -240 -340 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 200 0 0 {name=p3 lab=clk}
C {opin.sym} 1160 -50 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -200 0 0 {name=MP1 W=2.5 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -110 0 0 {name=MP2 W=2.5 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 10 0 0 {name=MN1 W=0.6 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -260 0 0 {name=l1 lab=vreg}
C {lab_wire.sym} 20 -155 1 0 {name=l2 lab=stack1}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 300 -300 0 0 {name=l4 lab=q_n}
C {lab_wire.sym} 100 -50 0 0 {name=l5 lab=first}
C {sky130_fd_pr/pfet3_01v8.sym} 260 -110 0 0 {name=MP3 W=2.5 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 10 0 0 {name=MN2 W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 100 0 0 {name=MN3 W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -170 0 0 {name=l6 lab=vreg}
C {lab_wire.sym} 280 55 1 0 {name=l7 lab=stack2}
C {lab_pin.sym} 280 160 0 0 {name=l8 lab=vss}
C {lab_wire.sym} 360 -50 0 0 {name=l9 lab=second}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -110 0 0 {name=MP4 W=4.2 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 520 10 0 0 {name=MN4 W=1.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 520 100 0 0 {name=MN5 W=1.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -170 0 0 {name=l10 lab=vreg}
C {lab_wire.sym} 540 55 1 0 {name=l11 lab=stack3}
C {lab_pin.sym} 540 160 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -110 0 0 {name=MB1P W=1.1 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 780 10 0 0 {name=MB1N W=0.7 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -170 0 0 {name=l13 lab=vreg}
C {lab_pin.sym} 800 70 0 0 {name=l14 lab=vss}
C {lab_wire.sym} 900 -50 0 0 {name=l15 lab=buffer}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -110 0 0 {name=MB2P W=4.2 L=0.15 body=vreg nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1040 10 0 0 {name=MB2N W=1.8 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -170 0 0 {name=l16 lab=vreg}
C {lab_pin.sym} 1060 70 0 0 {name=l17 lab=vss}
