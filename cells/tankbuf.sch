v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ac coupling and self-biased gain stage} -40 -240 0 0 0.3 0.3 {}
T {squaring} 420 -240 0 0 0.3 0.3 {}
T {clock driver} 680 -240 0 0 0.3 0.3 {}
T {65 fF, bottom plate} -40 -10 0 0 0.2 0.2 {}
T {on the tank} -40 5 0 0 0.2 0.2 {}
T {37 kohm, high-pass} 250 150 0 0 0.2 0.2 {}
T {near 65 MHz} 250 165 0 0 0.2 0.2 {}
T {lvt pair: a standard pfet} 240 -193 0 0 0.2 0.2 {}
T {is off at mid-rail at ss, -40 C} 240 -178 0 0 0.2 0.2 {}
T {6/4 um gives gain at 3 GHz} 240 -163 0 0 0.2 0.2 {}
T {squares up the edge,} 500 -193 0 0 0.2 0.2 {}
T {7 um pfet centres the} 500 -178 0 0 0.2 0.2 {}
T {clock's duty at ss, -40 C} 500 -163 0 0 0.2 0.2 {}
T {drives the div2 clock} 760 -178 0 0 0.2 0.2 {}
T {gates, 8/6 um} 760 -163 0 0 0.2 0.2 {}
T {dummy: loads the other tank side like the real input} -40 240 0 0 0.3 0.3 {}
T {same as C1 to M2N,} 680 390 0 0 0.2 0.2 {}
T {output left open} 680 405 0 0 0.2 0.2 {}
N -120 -40 -30 -40 {lab=inp}
N 30 -40 80 -40 {lab=gate}
N 80 -40 140 -40 {lab=gate}
N 140 -40 140 -100 {lab=gate}
N 140 -100 180 -100 {lab=gate}
N 140 -40 140 20 {lab=gate}
N 140 20 180 20 {lab=gate}
N 140 20 140 140 {lab=gate}
N 140 140 170 140 {lab=gate}
N 200 160 200 180 {lab=vss}
N 230 140 340 140 {lab=stage1}
N 340 140 340 -40 {lab=stage1}
N 220 -130 220 -160 {lab=vreg}
N 220 -70 220 -40 {lab=stage1}
N 220 -40 220 -10 {lab=stage1}
N 220 50 220 80 {lab=vss}
N 220 -40 340 -40 {lab=stage1}
N 340 -40 370 -40 {lab=stage1}
N 370 -40 400 -40 {lab=stage1}
N 400 -40 400 -100 {lab=stage1}
N 400 -100 440 -100 {lab=stage1}
N 400 -40 400 20 {lab=stage1}
N 400 20 440 20 {lab=stage1}
N 480 -130 480 -160 {lab=vreg}
N 480 -70 480 -40 {lab=stage2}
N 480 -40 480 -10 {lab=stage2}
N 480 50 480 80 {lab=vss}
N 480 -40 600 -40 {lab=stage2}
N 600 -40 660 -40 {lab=stage2}
N 660 -40 660 -100 {lab=stage2}
N 660 -100 700 -100 {lab=stage2}
N 660 -40 660 20 {lab=stage2}
N 660 20 700 20 {lab=stage2}
N 740 -130 740 -160 {lab=vreg}
N 740 -70 740 -40 {lab=out}
N 740 -40 740 -10 {lab=out}
N 740 50 740 80 {lab=vss}
N 740 -40 840 -40 {lab=out}
N -120 420 -30 420 {lab=inn}
N 30 420 80 420 {lab=gate_dummy}
N 80 420 140 420 {lab=gate_dummy}
N 140 420 140 360 {lab=gate_dummy}
N 140 360 180 360 {lab=gate_dummy}
N 140 420 140 480 {lab=gate_dummy}
N 140 480 180 480 {lab=gate_dummy}
N 140 480 140 600 {lab=gate_dummy}
N 140 600 170 600 {lab=gate_dummy}
N 200 620 200 640 {lab=vss}
N 230 600 340 600 {lab=stage1_dummy}
N 340 600 340 420 {lab=stage1_dummy}
N 220 330 220 300 {lab=vreg}
N 220 390 220 420 {lab=stage1_dummy}
N 220 420 220 450 {lab=stage1_dummy}
N 220 510 220 540 {lab=vss}
N 220 420 340 420 {lab=stage1_dummy}
N 340 420 370 420 {lab=stage1_dummy}
N 370 420 400 420 {lab=stage1_dummy}
N 400 420 400 360 {lab=stage1_dummy}
N 400 360 440 360 {lab=stage1_dummy}
N 400 420 400 480 {lab=stage1_dummy}
N 400 480 440 480 {lab=stage1_dummy}
N 480 330 480 300 {lab=vreg}
N 480 390 480 420 {lab=stage2_dummy}
N 480 420 480 450 {lab=stage2_dummy}
N 480 510 480 540 {lab=vss}
N 480 420 600 420 {lab=stage2_dummy}
N 600 420 660 420 {lab=stage2_dummy}
C {iopin.sym} -160 -300 0 1 {name=p1 lab=vreg}
C {iopin.sym} -160 -260 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} -120 420 0 0 {name=p4 lab=inn}
C {opin.sym} 840 -40 0 0 {name=p5 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -40 1 0 {name=C1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_wire.sym} 80 -40 0 0 {name=l1 lab=gate}
C {sky130_fd_pr/res_high_po.sym} 200 140 3 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 180 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -100 0 0 {name=M1P W=6 L=0.35 body=vreg nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 20 0 0 {name=M1N W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -160 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} 220 80 0 0 {name=l4 lab=vss}
C {lab_wire.sym} 370 -40 0 0 {name=l5 lab=stage1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 460 -100 0 0 {name=M2P W=7 L=0.35 body=vreg nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 460 20 0 0 {name=M2N W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -160 0 0 {name=l6 lab=vreg}
C {lab_pin.sym} 480 80 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 600 -40 0 0 {name=l8 lab=stage2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 -100 0 0 {name=M3P W=8 L=0.35 body=vreg nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 720 20 0 0 {name=M3N W=6 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -160 0 0 {name=l9 lab=vreg}
C {lab_pin.sym} 740 80 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 1 0 {name=CD1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_wire.sym} 80 420 0 0 {name=l11 lab=gate_dummy}
C {sky130_fd_pr/res_high_po.sym} 200 600 3 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 640 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 360 0 0 {name=MD1P W=6 L=0.35 body=vreg nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 480 0 0 {name=MD1N W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 300 0 0 {name=l13 lab=vreg}
C {lab_pin.sym} 220 540 0 0 {name=l14 lab=vss}
C {lab_wire.sym} 370 420 0 0 {name=l15 lab=stage1_dummy}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 460 360 0 0 {name=MD2P W=7 L=0.35 body=vreg nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 460 480 0 0 {name=MD2N W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 300 0 0 {name=l16 lab=vreg}
C {lab_pin.sym} 480 540 0 0 {name=l17 lab=vss}
C {lab_wire.sym} 600 420 0 0 {name=l18 lab=stage2_dummy}
