v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak start-up pull-up} -1170 -56 0 0 0.2 0.2 {}
T {lvt, clears start-up at ss cold} -1170 104 0 0 0.2 0.2 {}
T {disable switch} -970 -146 0 0 0.2 0.2 {}
T {start-up kick, small} -970 24 0 0 0.2 0.2 {}
T {no kick while disabled} -970 194 0 0 0.2 0.2 {}
T {2 pF, loop pole, psrr} -685 -205 0 0 0.2 0.2 {}
T {wire load} -545 -20 0 0 0.2 0.2 {}
T {core mirror, long for match} -370 -276 0 0 0.2 0.2 {}
T {ptat, set for flat tc} -365 38 0 0 0.2 0.2 {}
T {eight units, ln8 ptat} -378 194 0 0 0.2 0.2 {}
T {ctat, matches R1} -245 -102 0 0 0.2 0.2 {}
T {wire load} -105 -120 0 0 0.2 0.2 {}
T {half width, no offset} 30 -276 0 1 0.2 0.2 {}
T {half width, no offset} 290 -276 0 0 0.2 0.2 {}
T {lvt pair, input near vbe} 100 -56 0 0 0.2 0.2 {}
T {tail bias diode} -30 84 0 1 0.2 0.2 {}
T {amplifier tail, 10 uA} 170 84 0 0 0.2 0.2 {}
T {tail bias copy} 530 -276 0 0 0.2 0.2 {}
T {core mirror, long for match} 730 -276 0 0 0.2 0.2 {}
T {wire load} 575 -20 0 0 0.2 0.2 {}
T {unit emitter} 722 144 0 0 0.2 0.2 {}
T {ctat, about 135 kohm} 855 38 0 0 0.2 0.2 {}
T {output mirror, 10 uA} 1070 -276 0 0 0.2 0.2 {}
T {sets vbg to 0.75 V} 1075 38 0 0 0.2 0.2 {}
T {20 pF, noise filter} 1275 38 0 0 0.2 0.2 {}
T {wire load} 1435 20 0 0 0.2 0.2 {}
T {start-up} -1260 -460 0 0 0.3 0.3 {}
T {ptat branch} -480 -460 0 0 0.3 0.3 {}
T {amplifier} 40 -460 0 0 0.3 0.3 {}
T {ctat branch} 640 -460 0 0 0.3 0.3 {}
T {output} 1000 -460 0 0 0.3 0.3 {}
N -1180 -110 -1180 -400 {lab=vdd}
N -1180 110 -1180 400 {lab=vss}
N -1220 -80 -1260 -80 {lab=vss}
N -1220 80 -1260 80 {lab=vbg}
N -1180 -50 -1180 0 {lab=st}
N -1180 0 -1180 50 {lab=st}
N -1180 0 -1140 0 {lab=st}
N -1140 0 -1020 0 {lab=st}
N -980 -200 -980 -400 {lab=vdd}
N -980 200 -980 400 {lab=vss}
N -980 -140 -980 -100 {lab=pg}
N -980 -100 -980 -30 {lab=pg}
N -980 30 -980 80 {lab=stx}
N -980 80 -980 140 {lab=stx}
N -1020 -170 -1060 -170 {lab=en}
N -1020 170 -1080 170 {lab=en}
N -980 -100 -940 -100 {lab=pg}
N -940 -100 -700 -100 {lab=pg}
N -700 -100 -560 -100 {lab=pg}
N -560 -100 -460 -100 {lab=pg}
N -460 -100 -460 -300 {lab=pg}
N -460 -300 -420 -300 {lab=pg}
N -700 -280 -700 -400 {lab=vdd}
N -700 -220 -700 -100 {lab=pg}
N -560 -100 -560 -70 {lab=pg}
N -560 -10 -560 400 {lab=vss}
N -380 -330 -380 -400 {lab=vdd}
N -380 -270 -380 -200 {lab=vb}
N -380 -200 -380 -30 {lab=vb}
N -380 30 -380 80 {lab=vq2}
N -380 80 -380 120 {lab=vq2}
N -400 0 -420 0 {lab=vss}
N -420 0 -420 150 {lab=vss}
N -420 150 -420 400 {lab=vss}
N -380 180 -380 400 {lab=vss}
N -380 -200 -260 -200 {lab=vb}
N -260 -200 -260 -170 {lab=vb}
N -260 -110 -260 400 {lab=vss}
N -280 -140 -280 -110 {lab=vss}
N -280 -110 -260 -110 {lab=vss}
N -260 -200 -220 -200 {lab=vb}
N -220 -200 -120 -200 {lab=vb}
N -120 -200 -40 -200 {lab=vb}
N -40 -200 -40 -100 {lab=vb}
N -40 -100 0 -100 {lab=vb}
N -120 -200 -120 -170 {lab=vb}
N -120 -110 -120 400 {lab=vss}
N 40 -330 40 -400 {lab=vdd}
N 280 -330 280 -400 {lab=vdd}
N 80 -300 160 -300 {lab=on}
N 160 -300 240 -300 {lab=on}
N 40 -270 40 -240 {lab=on}
N 40 -240 40 -130 {lab=on}
N 40 -240 100 -240 {lab=on}
N 100 -240 160 -240 {lab=on}
N 160 -240 160 -300 {lab=on}
N 280 -270 280 -200 {lab=pg}
N 280 -200 280 -130 {lab=pg}
N 40 -70 40 -20 {lab=tail}
N 40 -20 160 -20 {lab=tail}
N 160 -20 200 -20 {lab=tail}
N 200 -20 280 -20 {lab=tail}
N 280 -20 280 -70 {lab=tail}
N 160 -20 160 30 {lab=tail}
N 20 60 70 60 {lab=nb}
N 70 60 120 60 {lab=nb}
N -20 30 -20 0 {lab=nb}
N -20 0 70 0 {lab=nb}
N 70 0 70 60 {lab=nb}
N -20 90 -20 400 {lab=vss}
N 160 90 160 400 {lab=vss}
N 520 -330 520 -400 {lab=vdd}
N 520 -270 520 -240 {lab=nb}
N 720 -330 720 -400 {lab=vdd}
N 280 -200 440 -200 {lab=pg}
N 440 -200 560 -200 {lab=pg}
N 560 -200 640 -200 {lab=pg}
N 640 -200 640 -300 {lab=pg}
N 640 -300 680 -300 {lab=pg}
N 440 -200 440 -300 {lab=pg}
N 440 -300 480 -300 {lab=pg}
N 720 -270 720 -150 {lab=va}
N 720 -150 720 -100 {lab=va}
N 720 -100 720 70 {lab=va}
N 720 -100 600 -100 {lab=va}
N 600 -100 560 -100 {lab=va}
N 560 -100 320 -100 {lab=va}
N 560 -100 560 -70 {lab=va}
N 560 -10 560 400 {lab=vss}
N 680 100 680 400 {lab=vss}
N 720 130 720 400 {lab=vss}
N 720 -150 840 -150 {lab=va}
N 840 -150 840 -30 {lab=va}
N 840 30 840 400 {lab=vss}
N 820 0 820 30 {lab=vss}
N 820 30 840 30 {lab=vss}
N 1060 -330 1060 -400 {lab=vdd}
N 1020 -300 980 -300 {lab=pg}
N 1060 -270 1060 -150 {lab=vbg}
N 1060 -150 1060 -30 {lab=vbg}
N 1060 30 1060 400 {lab=vss}
N 1040 0 1040 30 {lab=vss}
N 1040 30 1060 30 {lab=vss}
N 1060 -150 1260 -150 {lab=vbg}
N 1260 -150 1420 -150 {lab=vbg}
N 1420 -150 1540 -150 {lab=vbg}
N 1260 -150 1260 -30 {lab=vbg}
N 1260 30 1260 400 {lab=vss}
N 1420 -150 1420 -30 {lab=vbg}
N 1420 30 1420 400 {lab=vss}
N -1300 -400 -1180 -400 {lab=vdd}
N -1180 -400 -980 -400 {lab=vdd}
N -980 -400 -700 -400 {lab=vdd}
N -700 -400 -380 -400 {lab=vdd}
N -380 -400 40 -400 {lab=vdd}
N 40 -400 280 -400 {lab=vdd}
N 280 -400 520 -400 {lab=vdd}
N 520 -400 720 -400 {lab=vdd}
N 720 -400 1060 -400 {lab=vdd}
N -1300 400 -1180 400 {lab=vss}
N -1180 400 -980 400 {lab=vss}
N -980 400 -560 400 {lab=vss}
N -560 400 -420 400 {lab=vss}
N -420 400 -380 400 {lab=vss}
N -380 400 -260 400 {lab=vss}
N -260 400 -120 400 {lab=vss}
N -120 400 -20 400 {lab=vss}
N -20 400 160 400 {lab=vss}
N 160 400 560 400 {lab=vss}
N 560 400 680 400 {lab=vss}
N 680 400 720 400 {lab=vss}
N 720 400 840 400 {lab=vss}
N 840 400 1060 400 {lab=vss}
N 1060 400 1260 400 {lab=vss}
N 1260 400 1420 400 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -80 0 0 {name=M11 W=0.5 L=8 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1200 80 0 0 {name=M12 W=1 L=1 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1260 -80 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -1260 80 0 0 {name=l2 lab=vbg}
C {lab_wire.sym} -1140 0 0 0 {name=l3 lab=st}
C {sky130_fd_pr/pfet3_01v8.sym} -1000 -170 0 0 {name=M15 W=1 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 0 0 0 {name=M13 W=0.42 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 170 0 0 {name=M14 W=0.42 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -980 80 0 0 {name=l4 lab=stx}
C {lab_pin.sym} -1060 -170 0 0 {name=l5 lab=en}
C {lab_wire.sym} -940 -100 0 0 {name=l6 lab=pg}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -250 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {capa.sym} -560 -40 0 0 {name=Cw1 m=1 value=5f}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -400 -300 0 0 {name=M2 W=4 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -380 0 0 0 {name=R0 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} -400 150 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_wire.sym} -380 80 0 0 {name=l7 lab=vq2}
C {sky130_fd_pr/res_high_po.sym} -260 -140 0 0 {name=R2 W=1 L=418 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} -220 -200 0 0 {name=l8 lab=vb}
C {capa.sym} -120 -140 0 0 {name=Cw3 m=1 value=5f}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 60 -300 0 1 {name=M9 W=2 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 260 -300 0 0 {name=M10 W=2 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 20 -100 0 0 {name=M7 W=10 L=1 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 -100 0 1 {name=M8 W=10 L=1 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 1 {name=M5 W=2 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 140 60 0 0 {name=M6 W=2 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 100 -240 0 0 {name=l9 lab=on}
C {lab_wire.sym} 200 -20 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=nb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -300 0 0 {name=M4 W=4 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -240 0 1 {name=l12 lab=nb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 -300 0 0 {name=M1 W=4 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 560 -200 0 0 {name=l13 lab=pg}
C {lab_wire.sym} 600 -100 0 0 {name=l14 lab=va}
C {capa.sym} 560 -40 0 0 {name=Cw2 m=1 value=5f}
C {sky130_fd_pr/pnp_05v5.sym} 700 100 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1 W=1 L=418 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1040 -300 0 0 {name=M3 W=4 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -300 0 0 {name=l15 lab=pg}
C {sky130_fd_pr/res_high_po.sym} 1060 0 0 0 {name=R3 W=1 L=241.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {capa.sym} 1420 0 0 0 {name=Cw4 m=1 value=20f}
C {iopin.sym} -1300 -400 0 1 {name=p16 lab=vdd}
C {iopin.sym} -1300 400 0 1 {name=p17 lab=vss}
C {ipin.sym} -1080 170 0 0 {name=p18 lab=en}
C {opin.sym} 1540 -150 0 0 {name=p19 lab=vbg}
