v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small input load} 30 -56 0 0 0.2 0.2 {}
T {small input load} 30 104 0 0 0.2 0.2 {}
T {taper of 2.8} 330 -56 0 0 0.2 0.2 {}
T {taper of 2.8} 330 104 0 0 0.2 0.2 {}
T {taper of 2.8} 630 -56 0 0 0.2 0.2 {}
T {taper of 2.8} 630 104 0 0 0.2 0.2 {}
T {drives 150 fF} 930 -56 0 0 0.2 0.2 {}
T {drives 150 fF} 930 104 0 0 0.2 0.2 {}
T {wire load} -105 100 0 0 0.2 0.2 {}
T {wire load} 195 100 0 0 0.2 0.2 {}
T {wire load} 495 100 0 0 0.2 0.2 {}
T {wire load} 795 100 0 0 0.2 0.2 {}
T {wire load} 1055 100 0 0 0.2 0.2 {}
N 20 -110 20 -200 {lab=vsup}
N 20 110 20 200 {lab=vss}
N 20 -50 20 0 {lab=stage1}
N 20 0 20 50 {lab=stage1}
N -20 -80 -20 0 {lab=in}
N -20 0 -20 80 {lab=in}
N 320 -110 320 -200 {lab=vsup}
N 320 110 320 200 {lab=vss}
N 320 -50 320 0 {lab=stage2}
N 320 0 320 50 {lab=stage2}
N 280 -80 280 0 {lab=stage1}
N 280 0 280 80 {lab=stage1}
N 620 -110 620 -200 {lab=vsup}
N 620 110 620 200 {lab=vss}
N 620 -50 620 0 {lab=stage3}
N 620 0 620 50 {lab=stage3}
N 580 -80 580 0 {lab=stage2}
N 580 0 580 80 {lab=stage2}
N 920 -110 920 -200 {lab=vsup}
N 920 110 920 200 {lab=vss}
N 920 -50 920 0 {lab=out}
N 920 0 920 50 {lab=out}
N 880 -80 880 0 {lab=stage3}
N 880 0 880 80 {lab=stage3}
N -120 0 -120 50 {lab=in}
N -120 110 -120 200 {lab=vss}
N 180 0 180 50 {lab=stage1}
N 180 110 180 200 {lab=vss}
N 480 0 480 50 {lab=stage2}
N 480 110 480 200 {lab=vss}
N 780 0 780 50 {lab=stage3}
N 780 110 780 200 {lab=vss}
N 1040 0 1040 50 {lab=out}
N 1040 110 1040 200 {lab=vss}
N -240 0 -120 0 {lab=in}
N -120 0 -20 0 {lab=in}
N 20 0 90 0 {lab=stage1}
N 90 0 180 0 {lab=stage1}
N 180 0 280 0 {lab=stage1}
N 320 0 390 0 {lab=stage2}
N 390 0 480 0 {lab=stage2}
N 480 0 580 0 {lab=stage2}
N 620 0 690 0 {lab=stage3}
N 690 0 780 0 {lab=stage3}
N 780 0 880 0 {lab=stage3}
N 920 0 1040 0 {lab=out}
N 1040 0 1140 0 {lab=out}
N -240 -200 20 -200 {lab=vsup}
N 20 -200 320 -200 {lab=vsup}
N 320 -200 620 -200 {lab=vsup}
N 620 -200 920 -200 {lab=vsup}
N -240 200 -120 200 {lab=vss}
N -120 200 20 200 {lab=vss}
N 20 200 180 200 {lab=vss}
N 180 200 320 200 {lab=vss}
N 320 200 480 200 {lab=vss}
N 480 200 620 200 {lab=vss}
N 620 200 780 200 {lab=vss}
N 780 200 920 200 {lab=vss}
N 920 200 1040 200 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -80 0 0 {name=M1P W=1.2 L=0.15 body=vsup nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 80 0 0 {name=M1N W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -80 0 0 {name=M2P W=3.4 L=0.15 body=vsup nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 300 80 0 0 {name=M2N W=1.4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -80 0 0 {name=M3P W=9.6 L=0.15 body=vsup nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 600 80 0 0 {name=M3N W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -80 0 0 {name=M4P W=28 L=0.15 body=vsup nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 900 80 0 0 {name=M4N W=10 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} -120 80 0 0 {name=Cw1 m=1 value=1f}
C {capa.sym} 180 80 0 0 {name=Cw2 m=1 value=1f}
C {capa.sym} 480 80 0 0 {name=Cw3 m=1 value=2f}
C {capa.sym} 780 80 0 0 {name=Cw4 m=1 value=3f}
C {capa.sym} 1040 80 0 0 {name=Cw5 m=1 value=5f}
C {lab_wire.sym} 90 0 0 0 {name=l1 lab=stage1}
C {lab_wire.sym} 390 0 0 0 {name=l2 lab=stage2}
C {lab_wire.sym} 690 0 0 0 {name=l3 lab=stage3}
C {iopin.sym} -240 -200 0 1 {name=p4 lab=vsup}
C {iopin.sym} -240 200 0 1 {name=p5 lab=vss}
C {ipin.sym} -240 0 0 0 {name=p6 lab=in}
C {opin.sym} 1140 0 0 0 {name=p7 lab=out}
