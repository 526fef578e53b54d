v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up flop} -160 -500 0 0 0.3 0.3 {}
T {reset} 640 -80 0 0 0.3 0.3 {}
T {down flop} -160 380 0 0 0.3 0.3 {}
T {up drivers} 1040 -500 0 0 0.3 0.3 {}
T {down drivers} 1040 380 0 0 0.3 0.3 {}
T {precharged tspc stage} 30 -338 0 0 0.2 0.2 {}
T {stacked precharge, fast} 30 -258 0 0 0.2 0.2 {}
T {fast reset of x} 30 -138 0 0 0.2 0.2 {}
T {evaluates on clock edge} 390 -338 0 0 0.2 0.2 {}
T {short clock to flag} 390 -218 0 0 0.2 0.2 {}
T {stack matches clock device} 390 -138 0 0 0.2 0.2 {}
T {flag drives reset and outputs} 710 -338 0 0 0.2 0.2 {}
T {balanced edges} 710 -218 0 0 0.2 0.2 {}
T {output pair matched} 1150 -338 0 0 0.2 0.2 {}
T {balanced edges} 1150 -218 0 0 0.2 0.2 {}
T {drives pmos pump switch} 1390 -338 0 0 0.2 0.2 {}
T {balanced edges} 1390 -218 0 0 0.2 0.2 {}
T {matches inverter} 1165 58 0 0 0.2 0.2 {}
T {always on} 1165 178 0 0 0.2 0.2 {}
T {same as true output} 1390 62 0 0 0.2 0.2 {}
T {balanced edges} 1390 182 0 0 0.2 0.2 {}
T {reset nor, sets delay} 730 62 0 0 0.2 0.2 {}
T {reset nor, sets delay} 780 130 0 0 0.2 0.2 {}
T {releases reset quickly} 590 282 0 1 0.2 0.2 {}
T {releases reset quickly} 970 282 0 0 0.2 0.2 {}
T {precharged tspc stage} 30 542 0 0 0.2 0.2 {}
T {stacked precharge, fast} 30 622 0 0 0.2 0.2 {}
T {fast reset of x} 30 742 0 0 0.2 0.2 {}
T {evaluates on clock edge} 390 542 0 0 0.2 0.2 {}
T {short clock to flag} 390 662 0 0 0.2 0.2 {}
T {stack matches clock device} 390 742 0 0 0.2 0.2 {}
T {flag drives reset and outputs} 710 542 0 0 0.2 0.2 {}
T {balanced edges} 710 662 0 0 0.2 0.2 {}
T {output pair matched} 1150 542 0 0 0.2 0.2 {}
T {balanced edges} 1150 662 0 0 0.2 0.2 {}
T {smaller, nmos switch load} 1390 542 0 0 0.2 0.2 {}
T {balanced edges} 1390 662 0 0 0.2 0.2 {}
T {matches inverter} 1165 938 0 0 0.2 0.2 {}
T {always on} 1165 1058 0 0 0.2 0.2 {}
T {same as true output} 1390 942 0 0 0.2 0.2 {}
T {balanced edges} 1390 1062 0 0 0.2 0.2 {}
T {wire load} 175 -170 0 0 0.2 0.2 {}
T {wire load} 535 -250 0 0 0.2 0.2 {}
T {wire load} 855 -250 0 0 0.2 0.2 {}
T {wire load} 1535 -250 0 0 0.2 0.2 {}
T {wire load} 1535 150 0 0 0.2 0.2 {}
T {wire load} 215 410 0 0 0.2 0.2 {}
T {wire load} 175 710 0 0 0.2 0.2 {}
T {wire load} 535 630 0 0 0.2 0.2 {}
T {wire load} 855 630 0 0 0.2 0.2 {}
T {wire load} 1535 630 0 0 0.2 0.2 {}
T {wire load} 1535 1030 0 0 0.2 0.2 {}
N 20 -420 20 -390 {lab=vdd}
N 20 -330 20 -310 {lab=su}
N 20 -250 20 -220 {lab=xu}
N 20 -220 20 -190 {lab=xu}
N 20 -130 20 -100 {lab=vss}
N -60 -280 -20 -280 {lab=ref}
N -20 -360 -160 -360 {lab=rst}
N -160 -360 -160 -160 {lab=rst}
N -160 -160 -20 -160 {lab=rst}
N -160 -160 -160 360 {lab=rst}
N 20 -220 160 -220 {lab=xu}
N 160 -220 240 -220 {lab=xu}
N 240 -360 240 -220 {lab=xu}
N 240 -220 240 -160 {lab=xu}
N 240 -360 340 -360 {lab=xu}
N 240 -160 340 -160 {lab=xu}
N 160 -160 160 -100 {lab=vss}
N 300 -240 340 -240 {lab=ref}
N 380 -420 380 -390 {lab=vdd}
N 380 -330 380 -300 {lab=yu}
N 380 -300 380 -270 {lab=yu}
N 380 -210 380 -190 {lab=tu}
N 380 -130 380 -100 {lab=vss}
N 380 -300 520 -300 {lab=yu}
N 520 -300 600 -300 {lab=yu}
N 520 -240 520 -100 {lab=vss}
N 600 -360 600 -300 {lab=yu}
N 600 -300 600 -240 {lab=yu}
N 600 -360 660 -360 {lab=yu}
N 600 -240 660 -240 {lab=yu}
N 700 -420 700 -390 {lab=vdd}
N 700 -330 700 -300 {lab=qu}
N 700 -300 700 -270 {lab=qu}
N 700 -210 700 -100 {lab=vss}
N 700 -300 840 -300 {lab=qu}
N 840 -300 1040 -300 {lab=qu}
N 840 -240 840 -100 {lab=vss}
N 1040 -360 1040 -300 {lab=qu}
N 1040 -300 1040 -240 {lab=qu}
N 1040 -360 1100 -360 {lab=qu}
N 1040 -240 1100 -240 {lab=qu}
N 1140 -420 1140 -390 {lab=vdd}
N 1140 -330 1140 -300 {lab=mu}
N 1140 -300 1140 -270 {lab=mu}
N 1140 -210 1140 -100 {lab=vss}
N 1140 -300 1280 -300 {lab=mu}
N 1280 -360 1280 -300 {lab=mu}
N 1280 -300 1280 -240 {lab=mu}
N 1280 -360 1340 -360 {lab=mu}
N 1280 -240 1340 -240 {lab=mu}
N 1380 -420 1380 -390 {lab=vdd}
N 1380 -330 1380 -300 {lab=up}
N 1380 -300 1380 -270 {lab=up}
N 1380 -210 1380 -100 {lab=vss}
N 1380 -300 1520 -300 {lab=up}
N 1520 -300 1640 -300 {lab=up}
N 1520 -240 1520 -100 {lab=vss}
N 1040 -240 1040 100 {lab=qu}
N 1040 100 1140 100 {lab=qu}
N 1140 70 1140 100 {lab=qu}
N 1140 100 1140 130 {lab=qu}
N 1140 10 1140 -10 {lab=cu}
N 1140 -10 1280 -10 {lab=cu}
N 1280 -10 1280 40 {lab=cu}
N 1280 40 1340 40 {lab=cu}
N 1280 40 1280 160 {lab=cu}
N 1280 160 1340 160 {lab=cu}
N 1280 160 1280 210 {lab=cu}
N 1280 210 1140 210 {lab=cu}
N 1140 210 1140 190 {lab=cu}
N 1180 40 1200 40 {lab=vdd}
N 1180 160 1200 160 {lab=vss}
N 1380 -20 1380 10 {lab=vdd}
N 1380 70 1380 100 {lab=upb}
N 1380 100 1380 130 {lab=upb}
N 1380 190 1380 240 {lab=vss}
N 1380 100 1520 100 {lab=upb}
N 1520 100 1640 100 {lab=upb}
N 1520 160 1520 240 {lab=vss}
N 600 -240 600 40 {lab=yu}
N 600 40 680 40 {lab=yu}
N 600 40 600 260 {lab=yu}
N 720 -20 720 10 {lab=vdd}
N 720 70 720 90 {lab=rm}
N 720 150 720 180 {lab=rst}
N 640 180 720 180 {lab=rst}
N 720 180 760 180 {lab=rst}
N 760 180 880 180 {lab=rst}
N 640 180 640 230 {lab=rst}
N 880 180 880 230 {lab=rst}
N 640 290 640 320 {lab=vss}
N 880 290 880 320 {lab=vss}
N 760 180 760 360 {lab=rst}
N 760 360 200 360 {lab=rst}
N 200 360 -160 360 {lab=rst}
N 200 420 200 440 {lab=vss}
N 760 120 960 120 {lab=yd}
N 960 120 960 260 {lab=yd}
N 960 260 920 260 {lab=yd}
N 960 260 960 420 {lab=yd}
N 960 420 600 420 {lab=yd}
N 600 420 600 520 {lab=yd}
N -160 360 -160 520 {lab=rst}
N -160 520 -160 720 {lab=rst}
N -160 520 -20 520 {lab=rst}
N -160 720 -20 720 {lab=rst}
N 20 460 20 490 {lab=vdd}
N 20 550 20 570 {lab=sd}
N 20 630 20 660 {lab=xd}
N 20 660 20 690 {lab=xd}
N 20 750 20 780 {lab=vss}
N -60 600 -20 600 {lab=fb}
N 20 660 160 660 {lab=xd}
N 160 660 240 660 {lab=xd}
N 240 520 240 660 {lab=xd}
N 240 660 240 720 {lab=xd}
N 240 520 340 520 {lab=xd}
N 240 720 340 720 {lab=xd}
N 160 720 160 780 {lab=vss}
N 300 640 340 640 {lab=fb}
N 380 460 380 490 {lab=vdd}
N 380 550 380 580 {lab=yd}
N 380 580 380 610 {lab=yd}
N 380 670 380 690 {lab=td}
N 380 750 380 780 {lab=vss}
N 380 580 520 580 {lab=yd}
N 520 580 600 580 {lab=yd}
N 520 640 520 780 {lab=vss}
N 600 520 600 580 {lab=yd}
N 600 580 600 640 {lab=yd}
N 600 520 660 520 {lab=yd}
N 600 640 660 640 {lab=yd}
N 700 460 700 490 {lab=vdd}
N 700 550 700 580 {lab=qd}
N 700 580 700 610 {lab=qd}
N 700 670 700 780 {lab=vss}
N 700 580 840 580 {lab=qd}
N 840 580 1040 580 {lab=qd}
N 840 640 840 780 {lab=vss}
N 1040 520 1040 580 {lab=qd}
N 1040 580 1040 640 {lab=qd}
N 1040 520 1100 520 {lab=qd}
N 1040 640 1100 640 {lab=qd}
N 1140 460 1140 490 {lab=vdd}
N 1140 550 1140 580 {lab=md}
N 1140 580 1140 610 {lab=md}
N 1140 670 1140 780 {lab=vss}
N 1140 580 1280 580 {lab=md}
N 1280 520 1280 580 {lab=md}
N 1280 580 1280 640 {lab=md}
N 1280 520 1340 520 {lab=md}
N 1280 640 1340 640 {lab=md}
N 1380 460 1380 490 {lab=vdd}
N 1380 550 1380 580 {lab=dn}
N 1380 580 1380 610 {lab=dn}
N 1380 670 1380 780 {lab=vss}
N 1380 580 1520 580 {lab=dn}
N 1520 580 1640 580 {lab=dn}
N 1520 640 1520 780 {lab=vss}
N 1040 640 1040 980 {lab=qd}
N 1040 980 1140 980 {lab=qd}
N 1140 950 1140 980 {lab=qd}
N 1140 980 1140 1010 {lab=qd}
N 1140 890 1140 870 {lab=cd}
N 1140 870 1280 870 {lab=cd}
N 1280 870 1280 920 {lab=cd}
N 1280 920 1340 920 {lab=cd}
N 1280 920 1280 1040 {lab=cd}
N 1280 1040 1340 1040 {lab=cd}
N 1280 1040 1280 1090 {lab=cd}
N 1280 1090 1140 1090 {lab=cd}
N 1140 1090 1140 1070 {lab=cd}
N 1180 920 1200 920 {lab=vdd}
N 1180 1040 1200 1040 {lab=vss}
N 1380 860 1380 890 {lab=vdd}
N 1380 950 1380 980 {lab=dnb}
N 1380 980 1380 1010 {lab=dnb}
N 1380 1070 1380 1120 {lab=vss}
N 1380 980 1520 980 {lab=dnb}
N 1520 980 1640 980 {lab=dnb}
N 1520 1040 1520 1120 {lab=vss}
C {iopin.sym} -360 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -360 -460 0 1 {name=p2 lab=vss}
C {ipin.sym} -60 -280 0 0 {name=p3 lab=ref}
C {ipin.sym} -60 600 0 0 {name=p4 lab=fb}
C {opin.sym} 1640 -300 0 0 {name=p5 lab=up}
C {opin.sym} 1640 100 0 0 {name=p6 lab=upb}
C {opin.sym} 1640 580 0 0 {name=p7 lab=dn}
C {opin.sym} 1640 980 0 0 {name=p8 lab=dnb}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -360 0 0 {name=Mu1 W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -280 0 0 {name=Mu2 W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -160 0 0 {name=Mu3 W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -360 0 0 {name=Mu4 W=6 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 360 -240 0 0 {name=Mu5 W=3 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 360 -160 0 0 {name=Mu6 W=3 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -360 0 0 {name=Mu7p W=6 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 680 -240 0 0 {name=Mu7n W=3 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -360 0 0 {name=Mu8p W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 -240 0 0 {name=Mu8n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 -360 0 0 {name=Muap W=10 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 -240 0 0 {name=Muan W=5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 40 0 1 {name=Mub W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 160 0 1 {name=Muc W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 40 0 0 {name=Muep W=10 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 160 0 0 {name=Muen W=5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 700 40 0 0 {name=Mr1 W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 740 120 0 1 {name=Mr2 W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 620 260 0 0 {name=Mr3 W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 900 260 0 1 {name=Mr4 W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 520 0 0 {name=Md1 W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 600 0 0 {name=Md2 W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 720 0 0 {name=Md3 W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 360 520 0 0 {name=Md4 W=6 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 360 640 0 0 {name=Md5 W=3 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 360 720 0 0 {name=Md6 W=3 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 680 520 0 0 {name=Md7p W=6 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 680 640 0 0 {name=Md7n W=3 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 520 0 0 {name=Md8p W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 640 0 0 {name=Md8n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 520 0 0 {name=Mdap W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 640 0 0 {name=Mdan W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 920 0 1 {name=Mdb W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 1040 0 1 {name=Mdc W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 920 0 0 {name=Mdep W=4 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 1040 0 0 {name=Mden W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 160 -190 0 0 {name=Cw1 m=1 value=1f}
C {capa.sym} 160 690 0 0 {name=Cw2 m=1 value=1f}
C {capa.sym} 520 -270 0 0 {name=Cw3 m=1 value=1f}
C {capa.sym} 520 610 0 0 {name=Cw4 m=1 value=1f}
C {capa.sym} 840 -270 0 0 {name=Cw5 m=1 value=2f}
C {capa.sym} 840 610 0 0 {name=Cw6 m=1 value=2f}
C {capa.sym} 200 390 0 0 {name=Cw7 m=1 value=3f}
C {capa.sym} 1520 -270 0 0 {name=Cw8 m=1 value=5f}
C {capa.sym} 1520 130 0 0 {name=Cw9 m=1 value=5f}
C {capa.sym} 1520 610 0 0 {name=Cw10 m=1 value=5f}
C {capa.sym} 1520 1010 0 0 {name=Cw11 m=1 value=5f}
C {lab_pin.sym} 20 -420 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 160 -100 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 300 -240 0 0 {name=l4 lab=ref}
C {lab_pin.sym} 380 -420 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 700 -420 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 700 -100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 840 -100 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1140 -420 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1140 -100 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1380 -420 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1200 40 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1200 160 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1380 -20 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1380 240 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1520 240 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 720 -20 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 200 440 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 460 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 160 780 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 300 640 0 0 {name=l28 lab=fb}
C {lab_pin.sym} 380 460 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 780 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 520 780 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 700 460 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 700 780 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 840 780 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1140 460 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 780 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1380 460 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1380 780 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1520 780 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1200 920 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1200 1040 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1380 860 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1380 1120 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1520 1120 0 0 {name=l44 lab=vss}
C {lab_wire.sym} 100 -220 0 0 {name=l45 lab=xu}
C {lab_wire.sym} 460 -300 0 0 {name=l46 lab=yu}
C {lab_wire.sym} 780 -300 0 0 {name=l47 lab=qu}
C {lab_wire.sym} 100 660 0 0 {name=l48 lab=xd}
C {lab_wire.sym} 460 580 0 0 {name=l49 lab=yd}
C {lab_wire.sym} 780 580 0 0 {name=l50 lab=qd}
C {lab_wire.sym} 100 360 0 0 {name=l51 lab=rst}
C {lab_wire.sym} 1220 -300 0 0 {name=l52 lab=mu}
C {lab_wire.sym} 1220 -10 0 0 {name=l53 lab=cu}
C {lab_wire.sym} 1220 580 0 0 {name=l54 lab=md}
C {lab_wire.sym} 1220 870 0 0 {name=l55 lab=cd}
C {lab_wire.sym} 20 -320 0 0 {name=l56 lab=su}
C {lab_wire.sym} 380 -200 0 0 {name=l57 lab=tu}
C {lab_wire.sym} 720 80 0 0 {name=l58 lab=rm}
C {lab_wire.sym} 20 560 0 0 {name=l59 lab=sd}
C {lab_wire.sym} 380 680 0 0 {name=l60 lab=td}
