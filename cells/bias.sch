v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -830 -56 0 0 0.2 0.2 {}
T {enable inverter} -830 104 0 0 0.2 0.2 {}
T {disable, outputs off} -630 104 0 0 0.2 0.2 {}
T {weak start-up pull-up} -430 -56 0 0 0.2 0.2 {}
T {clears start-up when running} -430 104 0 0 0.2 0.2 {}
T {disable, standard vt} -230 -146 0 0 0.2 0.2 {}
T {start-up kick, small} -230 24 0 0 0.2 0.2 {}
T {no kick while disabled} -230 194 0 0 0.2 0.2 {}
T {wire load} 15 0 0 0 0.2 0.2 {}
T {mirror diode} 170 -176 0 1 0.2 0.2 {}
T {mirror, long for match} 430 -176 0 0 0.2 0.2 {}
T {four times m3} 170 124 0 1 0.2 0.2 {}
T {reference diode, 10 uA} 430 124 0 0 0.2 0.2 {}
T {sets 10 uA} 195 238 0 0 0.2 0.2 {}
T {wire load} 515 100 0 0 0.2 0.2 {}
T {50 uA, long for rout} 690 124 0 0 0.2 0.2 {}
T {wire load} 825 120 0 0 0.2 0.2 {}
T {10 uA, long for rout} 990 124 0 0 0.2 0.2 {}
T {wire load} 1125 120 0 0 0.2 0.2 {}
T {20 uA, long for rout} 1290 124 0 0 0.2 0.2 {}
T {wire load} 1425 120 0 0 0.2 0.2 {}
T {enable} -900 -360 0 0 0.3 0.3 {}
T {start-up} -500 -360 0 0 0.3 0.3 {}
T {beta multiplier} 160 -360 0 0 0.3 0.3 {}
T {outputs} 640 -360 0 0 0.3 0.3 {}
N -840 -110 -840 -300 {lab=vdd}
N -840 110 -840 300 {lab=vss}
N -960 0 -880 0 {lab=en}
N -880 -80 -880 0 {lab=en}
N -880 0 -880 80 {lab=en}
N -840 -50 -840 0 {lab=enb}
N -840 0 -840 50 {lab=enb}
N -840 0 -800 0 {lab=enb}
N -800 0 -720 0 {lab=enb}
N -720 0 -720 80 {lab=enb}
N -720 80 -680 80 {lab=enb}
N -640 110 -640 300 {lab=vss}
N -640 50 -640 0 {lab=ng}
N -640 0 -620 0 {lab=ng}
N -620 0 -540 0 {lab=ng}
N -540 0 -540 80 {lab=ng}
N -540 80 -480 80 {lab=ng}
N -440 -110 -440 -300 {lab=vdd}
N -440 110 -440 300 {lab=vss}
N -480 -80 -520 -80 {lab=vss}
N -440 -50 -440 0 {lab=st}
N -440 0 -440 50 {lab=st}
N -440 0 -400 0 {lab=st}
N -400 0 -280 0 {lab=st}
N -240 -200 -240 -300 {lab=vdd}
N -240 200 -240 300 {lab=vss}
N -240 -140 -240 -100 {lab=pg}
N -240 -100 -240 -30 {lab=pg}
N -240 30 -240 80 {lab=stx}
N -240 80 -240 140 {lab=stx}
N -280 -170 -320 -170 {lab=en}
N -280 170 -320 170 {lab=en}
N -240 -100 -200 -100 {lab=pg}
N -200 -100 0 -100 {lab=pg}
N 0 -100 180 -100 {lab=pg}
N 0 -100 0 -50 {lab=pg}
N 0 10 0 300 {lab=vss}
N 180 -230 180 -300 {lab=vdd}
N 420 -230 420 -300 {lab=vdd}
N 220 -200 300 -200 {lab=pg}
N 300 -200 380 -200 {lab=pg}
N 180 -170 180 -140 {lab=pg}
N 180 -140 180 -100 {lab=pg}
N 180 -100 180 70 {lab=pg}
N 180 -140 300 -140 {lab=pg}
N 300 -140 300 -200 {lab=pg}
N 420 -170 420 0 {lab=ng}
N 420 0 420 40 {lab=ng}
N 420 40 420 70 {lab=ng}
N 420 40 300 40 {lab=ng}
N 300 40 300 100 {lab=ng}
N 220 100 300 100 {lab=ng}
N 300 100 380 100 {lab=ng}
N 180 130 180 150 {lab=ns}
N 180 150 180 170 {lab=ns}
N 180 230 180 300 {lab=vss}
N 160 200 160 230 {lab=vss}
N 160 230 180 230 {lab=vss}
N 420 130 420 300 {lab=vss}
N 500 0 500 50 {lab=ng}
N 500 110 500 300 {lab=vss}
N 640 0 640 100 {lab=ng}
N 680 130 680 300 {lab=vss}
N 680 70 680 40 {lab=ib_vco}
N 680 40 810 40 {lab=ib_vco}
N 810 40 860 40 {lab=ib_vco}
N 810 40 810 70 {lab=ib_vco}
N 810 130 810 300 {lab=vss}
N 940 0 940 100 {lab=ng}
N 980 130 980 300 {lab=vss}
N 980 70 980 40 {lab=ib_ldo}
N 980 40 1110 40 {lab=ib_ldo}
N 1110 40 1160 40 {lab=ib_ldo}
N 1110 40 1110 70 {lab=ib_ldo}
N 1110 130 1110 300 {lab=vss}
N 1240 0 1240 100 {lab=ng}
N 1280 130 1280 300 {lab=vss}
N 1280 70 1280 40 {lab=ib_cp}
N 1280 40 1410 40 {lab=ib_cp}
N 1410 40 1460 40 {lab=ib_cp}
N 1410 40 1410 70 {lab=ib_cp}
N 1410 130 1410 300 {lab=vss}
N 420 0 500 0 {lab=ng}
N 500 0 560 0 {lab=ng}
N 560 0 640 0 {lab=ng}
N 640 0 940 0 {lab=ng}
N 940 0 1240 0 {lab=ng}
N -960 -300 -840 -300 {lab=vdd}
N -840 -300 -440 -300 {lab=vdd}
N -440 -300 -240 -300 {lab=vdd}
N -240 -300 180 -300 {lab=vdd}
N 180 -300 420 -300 {lab=vdd}
N -960 300 -840 300 {lab=vss}
N -840 300 -640 300 {lab=vss}
N -640 300 -440 300 {lab=vss}
N -440 300 -240 300 {lab=vss}
N -240 300 0 300 {lab=vss}
N 0 300 180 300 {lab=vss}
N 180 300 420 300 {lab=vss}
N 420 300 500 300 {lab=vss}
N 500 300 680 300 {lab=vss}
N 680 300 810 300 {lab=vss}
N 810 300 980 300 {lab=vss}
N 980 300 1110 300 {lab=vss}
N 1110 300 1280 300 {lab=vss}
N 1280 300 1410 300 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -860 -80 0 0 {name=M14 W=1 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -860 80 0 0 {name=M15 W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -800 0 0 0 {name=l1 lab=enb}
C {sky130_fd_pr/nfet3_01v8.sym} -660 80 0 0 {name=M13 W=1 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -620 0 0 0 {name=l2 lab=ng}
C {sky130_fd_pr/pfet3_01v8.sym} -460 -80 0 0 {name=M8 W=0.5 L=8 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -460 80 0 0 {name=M9 W=1 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -520 -80 0 0 {name=l3 lab=vss}
C {lab_wire.sym} -400 0 0 0 {name=l4 lab=st}
C {sky130_fd_pr/pfet3_01v8.sym} -260 -170 0 0 {name=M12 W=1 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -260 0 0 0 {name=M10 W=0.42 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -260 170 0 0 {name=M11 W=0.42 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -240 80 0 0 {name=l5 lab=stx}
C {lab_pin.sym} -320 -170 0 0 {name=l6 lab=en}
C {lab_pin.sym} -320 170 0 0 {name=l7 lab=en}
C {lab_wire.sym} -200 -100 0 0 {name=l8 lab=pg}
C {capa.sym} 0 -20 0 0 {name=Cw1 m=1 value=5f}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -200 0 1 {name=M2 W=8 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -200 0 0 {name=M1 W=8 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 200 100 0 1 {name=M4 W=4 L=4 body=vss nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 400 100 0 0 {name=M3 W=4 L=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 180 200 0 0 {name=R1 W=1 L=36.2 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 180 150 0 0 {name=l9 lab=ns}
C {capa.sym} 500 80 0 0 {name=Cw2 m=1 value=20f}
C {sky130_fd_pr/nfet3_01v8.sym} 660 100 0 0 {name=M5 W=4 L=4 body=vss nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 810 100 0 0 {name=Cw3 m=1 value=20f}
C {sky130_fd_pr/nfet3_01v8.sym} 960 100 0 0 {name=M6 W=4 L=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 1110 100 0 0 {name=Cw4 m=1 value=20f}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 100 0 0 {name=M7 W=4 L=4 body=vss nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 1410 100 0 0 {name=Cw5 m=1 value=20f}
C {lab_wire.sym} 560 0 0 0 {name=l10 lab=ng}
C {iopin.sym} -960 -300 0 1 {name=p11 lab=vdd}
C {iopin.sym} -960 300 0 1 {name=p12 lab=vss}
C {ipin.sym} -960 0 0 0 {name=p13 lab=en}
C {opin.sym} 860 40 0 0 {name=p14 lab=ib_vco}
C {opin.sym} 1160 40 0 0 {name=p15 lab=ib_ldo}
C {opin.sym} 1460 40 0 0 {name=p16 lab=ib_cp}
