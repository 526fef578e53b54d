v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ac coupling, light load} -480 -40 0 0 0.2 0.2 {}
T {self bias, 150 kohm} -175 42 0 0 0.2 0.2 {}
T {first stage, 7/4 um} 30 -56 0 0 0.2 0.2 {}
T {lvt: standard pair is} 30 104 0 0 0.2 0.2 {}
T {off at mid-rail cold} 30 119 0 0 0.2 0.2 {}
T {taper of 2.5} 330 -56 0 0 0.2 0.2 {}
T {10.8 um nfet centres} 330 104 0 0 0.2 0.2 {}
T {the duty at ss, 125 C} 330 119 0 0 0.2 0.2 {}
T {drives 150 fF} 630 -56 0 0 0.2 0.2 {}
T {drives 150 fF} 630 104 0 0 0.2 0.2 {}
T {wire load} -245 100 0 0 0.2 0.2 {}
T {wire load} 165 100 0 0 0.2 0.2 {}
T {wire load} 465 100 0 0 0.2 0.2 {}
T {wire load} 775 100 0 0 0.2 0.2 {}
T {ac coupling, light load} -480 520 0 0 0.2 0.2 {}
T {self bias, 150 kohm} -175 602 0 0 0.2 0.2 {}
T {first stage, 7/4 um} 30 504 0 0 0.2 0.2 {}
T {lvt: standard pair is} 30 664 0 0 0.2 0.2 {}
T {off at mid-rail cold} 30 679 0 0 0.2 0.2 {}
T {taper of 2.5} 330 504 0 0 0.2 0.2 {}
T {10.8 um nfet centres} 330 664 0 0 0.2 0.2 {}
T {the duty at ss, 125 C} 330 679 0 0 0.2 0.2 {}
T {drives 150 fF} 630 504 0 0 0.2 0.2 {}
T {drives 150 fF} 630 664 0 0 0.2 0.2 {}
T {wire load} -245 660 0 0 0.2 0.2 {}
T {wire load} 165 660 0 0 0.2 0.2 {}
T {wire load} 465 660 0 0 0.2 0.2 {}
T {wire load} 775 660 0 0 0.2 0.2 {}
N -480 0 -390 0 {lab=inp}
N -330 0 -310 0 {lab=xp}
N -310 0 -260 0 {lab=xp}
N -260 0 -200 0 {lab=xp}
N -100 0 -120 0 {lab=vss}
N -20 -80 -200 -80 {lab=xp}
N -200 -80 -200 -30 {lab=xp}
N -200 -30 -200 0 {lab=xp}
N -200 0 -200 80 {lab=xp}
N -200 80 -20 80 {lab=xp}
N -80 -30 -200 -30 {lab=xp}
N -80 30 20 30 {lab=yp}
N 20 -110 20 -200 {lab=vreg}
N 20 110 20 200 {lab=vss}
N 20 -50 20 0 {lab=yp}
N 20 0 20 30 {lab=yp}
N 20 30 20 50 {lab=yp}
N 320 -110 320 -200 {lab=vreg}
N 320 110 320 200 {lab=vss}
N 320 -50 320 0 {lab=zp}
N 320 0 320 50 {lab=zp}
N 280 -80 280 0 {lab=yp}
N 280 0 280 80 {lab=yp}
N 620 -110 620 -200 {lab=vreg}
N 620 110 620 200 {lab=vss}
N 620 -50 620 0 {lab=outn}
N 620 0 620 50 {lab=outn}
N 580 -80 580 0 {lab=zp}
N 580 0 580 80 {lab=zp}
N 20 0 60 0 {lab=yp}
N 60 0 150 0 {lab=yp}
N 150 0 280 0 {lab=yp}
N 320 0 360 0 {lab=zp}
N 360 0 450 0 {lab=zp}
N 450 0 580 0 {lab=zp}
N 620 0 760 0 {lab=outn}
N 760 0 900 0 {lab=outn}
N -260 0 -260 50 {lab=xp}
N -260 110 -260 200 {lab=vss}
N 150 0 150 50 {lab=yp}
N 150 110 150 200 {lab=vss}
N 450 0 450 50 {lab=zp}
N 450 110 450 200 {lab=vss}
N 760 0 760 50 {lab=outn}
N 760 110 760 200 {lab=vss}
N -480 -200 20 -200 {lab=vreg}
N 20 -200 320 -200 {lab=vreg}
N 320 -200 620 -200 {lab=vreg}
N -480 200 -260 200 {lab=vss}
N -260 200 20 200 {lab=vss}
N 20 200 150 200 {lab=vss}
N 150 200 320 200 {lab=vss}
N 320 200 450 200 {lab=vss}
N 450 200 620 200 {lab=vss}
N 620 200 760 200 {lab=vss}
N -480 560 -390 560 {lab=inn}
N -330 560 -310 560 {lab=xn}
N -310 560 -260 560 {lab=xn}
N -260 560 -200 560 {lab=xn}
N -100 560 -120 560 {lab=vss}
N -20 480 -200 480 {lab=xn}
N -200 480 -200 530 {lab=xn}
N -200 530 -200 560 {lab=xn}
N -200 560 -200 640 {lab=xn}
N -200 640 -20 640 {lab=xn}
N -80 530 -200 530 {lab=xn}
N -80 590 20 590 {lab=yn}
N 20 450 20 360 {lab=vreg}
N 20 670 20 760 {lab=vss}
N 20 510 20 560 {lab=yn}
N 20 560 20 590 {lab=yn}
N 20 590 20 610 {lab=yn}
N 320 450 320 360 {lab=vreg}
N 320 670 320 760 {lab=vss}
N 320 510 320 560 {lab=zn}
N 320 560 320 610 {lab=zn}
N 280 480 280 560 {lab=yn}
N 280 560 280 640 {lab=yn}
N 620 450 620 360 {lab=vreg}
N 620 670 620 760 {lab=vss}
N 620 510 620 560 {lab=outp}
N 620 560 620 610 {lab=outp}
N 580 480 580 560 {lab=zn}
N 580 560 580 640 {lab=zn}
N 20 560 60 560 {lab=yn}
N 60 560 150 560 {lab=yn}
N 150 560 280 560 {lab=yn}
N 320 560 360 560 {lab=zn}
N 360 560 450 560 {lab=zn}
N 450 560 580 560 {lab=zn}
N 620 560 760 560 {lab=outp}
N 760 560 900 560 {lab=outp}
N -260 560 -260 610 {lab=xn}
N -260 670 -260 760 {lab=vss}
N 150 560 150 610 {lab=yn}
N 150 670 150 760 {lab=vss}
N 450 560 450 610 {lab=zn}
N 450 670 450 760 {lab=vss}
N 760 560 760 610 {lab=outp}
N 760 670 760 760 {lab=vss}
N -480 360 20 360 {lab=vreg}
N 20 360 320 360 {lab=vreg}
N 320 360 620 360 {lab=vreg}
N -480 760 -260 760 {lab=vss}
N -260 760 20 760 {lab=vss}
N 20 760 150 760 {lab=vss}
N 150 760 320 760 {lab=vss}
N 320 760 450 760 {lab=vss}
N 450 760 620 760 {lab=vss}
N 620 760 760 760 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 0 3 1 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_wire.sym} -310 0 0 0 {name=l1 lab=xp}
C {sky130_fd_pr/res_xhigh_po.sym} -80 0 0 0 {name=R1 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -80 0 0 {name=M1 W=7.0 L=0.35 body=vreg nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 80 0 0 {name=M2 W=4.0 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 -80 0 0 {name=M3 W=18.0 L=0.35 body=vreg nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 80 0 0 {name=M4 W=10.8 L=0.15 body=vss nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 -80 0 0 {name=M5 W=42.0 L=0.35 body=vreg nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 80 0 0 {name=M6 W=24.0 L=0.15 body=vss nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 60 0 0 0 {name=l3 lab=yp}
C {lab_wire.sym} 360 0 0 0 {name=l4 lab=zp}
C {capa.sym} -260 80 0 0 {name=Cw1 m=1 value=2f}
C {capa.sym} 150 80 0 0 {name=Cw3 m=1 value=2f}
C {capa.sym} 450 80 0 0 {name=Cw5 m=1 value=2f}
C {capa.sym} 760 80 0 0 {name=Cw8 m=1 value=5f}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 560 3 1 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_wire.sym} -310 560 0 0 {name=l5 lab=xn}
C {sky130_fd_pr/res_xhigh_po.sym} -80 560 0 0 {name=R2 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 560 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 480 0 0 {name=M7 W=7.0 L=0.35 body=vreg nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 640 0 0 {name=M8 W=4.0 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 480 0 0 {name=M9 W=18.0 L=0.35 body=vreg nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 640 0 0 {name=M10 W=10.8 L=0.15 body=vss nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 480 0 0 {name=M11 W=42.0 L=0.35 body=vreg nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 640 0 0 {name=M12 W=24.0 L=0.15 body=vss nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 60 560 0 0 {name=l7 lab=yn}
C {lab_wire.sym} 360 560 0 0 {name=l8 lab=zn}
C {capa.sym} -260 640 0 0 {name=Cw2 m=1 value=2f}
C {capa.sym} 150 640 0 0 {name=Cw4 m=1 value=2f}
C {capa.sym} 450 640 0 0 {name=Cw6 m=1 value=2f}
C {capa.sym} 760 640 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} -480 360 0 0 {name=l9 lab=vreg}
C {lab_pin.sym} -480 760 0 0 {name=l10 lab=vss}
C {iopin.sym} -480 -200 0 1 {name=p11 lab=vreg}
C {iopin.sym} -480 200 0 1 {name=p12 lab=vss}
C {ipin.sym} -480 0 0 0 {name=p13 lab=inp}
C {ipin.sym} -480 560 0 0 {name=p14 lab=inn}
C {opin.sym} 900 560 0 0 {name=p15 lab=outp}
C {opin.sym} 900 0 0 0 {name=p16 lab=outn}
