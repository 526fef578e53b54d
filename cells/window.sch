v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum, static} -620 -400 0 0 0.2 0.2 {}
T {lvt, a standard pmos needs 1.2 v here} -250 -340 0 0 0.2 0.2 {}
T {1 ua from vdd less two gate drops} -60 -270 0 0 0.2 0.2 {}
T {bias off when en is low} 0 -360 0 0 0.2 0.2 {}
T {mirror reference, long for matching} -250 30 0 0 0.2 0.2 {}
T {5 ua ladder from vreg} 460 -490 0 0 0.2 0.2 {}
T {3 kohm, 15 mv of hysteresis} -20 -310 0 0 0.2 0.2 {}
T {3 kohm, 15 mv of hysteresis} 0 -130 0 0 0.2 0.2 {}
T {wide, under 1 mv of drop} 510 170 0 0 0.2 0.2 {}
T {100 kohm and 54 ff keep the tank's} 950 130 0 0 0.2 0.2 {}
T {5.12 ghz ripple on vctrl out of both pairs} 950 150 0 0 0.2 0.2 {}
T {1 ua tail} 1100 -410 0 0 0.2 0.2 {}
T {long pair, low offset, body on its source} 1050 -240 0 0 0.2 0.2 {}
T {mirror load} 1290 -50 0 0 0.2 0.2 {}
T {switches see gates only, minimum} 1600 -120 0 0 0.2 0.2 {}
T {200 ff holds the tap against the kick of the pair} 1600 -100 0 0 0.2 0.2 {}
T {same density as the mirror} 1650 -50 0 0 0.2 0.2 {}
T {1 ua load} 2130 -350 0 0 0.2 0.2 {}
T {minimum} 2280 -370 0 0 0.2 0.2 {}
T {low when disabled} 2620 -310 0 0 0.2 0.2 {}
T {wire load} 2900 -80 0 0 0.2 0.2 {}
T {no crossbar current} 2230 -100 0 0 0.2 0.2 {}
T {when disabled} 2230 -80 0 0 0.2 0.2 {}
T {lvt mirror, keeps the pair saturated at 1.71 v} 3280 -190 0 0 0.2 0.2 {}
T {long pair, low offset} 3280 70 0 0 0.2 0.2 {}
T {1 ua tail} 3620 280 0 0 0.2 0.2 {}
T {pmos passes 1.2 v} 4220 130 0 0 0.2 0.2 {}
T {200 ff holds the tap against the kick of the pair} 3760 260 0 0 0.2 0.2 {}
T {same density as the mirror} 4480 -260 0 0 0.2 0.2 {}
T {no crossbar current when disabled} 4530 -410 0 0 0.2 0.2 {}
T {1 ua load} 4380 280 0 0 0.2 0.2 {}
T {low when disabled} 4900 -80 0 0 0.2 0.2 {}
T {minimum} 4560 -140 0 0 0.2 0.2 {}
T {wire load} 5180 150 0 0 0.2 0.2 {}
T {wire load} 4470 150 0 0 0.2 0.2 {}
N -650 -600 -650 -380 {lab=vdd}
N -650 -200 -650 460 {lab=vss}
N -690 -350 -690 -290 {lab=en}
N -690 -290 -690 -230 {lab=en}
N -940 -290 -690 -290 {lab=en}
N -650 -320 -650 -290 {lab=enb}
N -650 -290 -650 -260 {lab=enb}
N -650 -290 -500 -290 {lab=enb}
N -260 -600 -260 -440 {lab=vdd}
N -40 -600 -40 -440 {lab=vdd}
N -260 0 -260 460 {lab=vss}
N -40 0 -40 460 {lab=vss}
N -260 -380 -260 -360 {lab=pbias}
N -260 -360 -260 -300 {lab=pbias}
N -260 -360 -190 -360 {lab=pbias}
N -190 -360 -40 -360 {lab=pbias}
N -40 -380 -40 -360 {lab=pbias}
N -300 -510 -300 -410 {lab=pbias}
N -300 -510 -190 -510 {lab=pbias}
N -190 -510 -190 -360 {lab=pbias}
N -260 -240 -260 -210 {lab=bias_switch}
N -260 -210 -260 -180 {lab=bias_switch}
N -260 -120 -260 -90 {lab=nbias}
N -260 -90 -260 -60 {lab=nbias}
N -350 -30 -300 -30 {lab=nbias}
N -350 -90 -350 -30 {lab=nbias}
N -350 -90 -260 -90 {lab=nbias}
N -260 -90 -140 -90 {lab=nbias}
N -140 -90 -40 -90 {lab=nbias}
N -40 -90 -40 -60 {lab=nbias}
N -140 -90 -140 370 {lab=nbias}
N 300 -460 440 -460 {lab=vreg}
N 440 -460 440 -430 {lab=vreg}
N 440 -370 440 -360 {lab=high_up}
N 440 -360 440 -340 {lab=high_up}
N 440 -280 440 -250 {lab=high_down}
N 440 -250 440 -220 {lab=high_down}
N 440 -160 440 -130 {lab=low_up}
N 440 -130 440 -100 {lab=low_up}
N 440 -40 440 -10 {lab=low_down}
N 440 -10 440 20 {lab=low_down}
N 440 80 440 100 {lab=ladder_foot}
N 440 100 440 130 {lab=ladder_foot}
N 440 190 440 460 {lab=vss}
N 440 -360 540 -360 {lab=high_up}
N 440 -250 540 -250 {lab=high_down}
N 440 -130 540 -130 {lab=low_up}
N 440 -10 540 -10 {lab=low_down}
N 420 -400 420 -310 {lab=vss}
N 420 -310 420 -190 {lab=vss}
N 420 -190 420 -70 {lab=vss}
N 420 -70 420 50 {lab=vss}
N 420 50 420 460 {lab=vss}
N 810 -130 930 -130 {lab=vctrl}
N 930 -130 930 -100 {lab=vctrl}
N 930 -40 930 -10 {lab=vsense}
N 930 -10 930 20 {lab=vsense}
N 930 80 930 460 {lab=vss}
N 930 -10 980 -10 {lab=vsense}
N 980 -10 1050 -10 {lab=vsense}
N 1050 -290 1050 -10 {lab=vsense}
N 1050 -290 1200 -290 {lab=vsense}
N 1320 -600 1320 -440 {lab=vdd}
N -190 -510 760 -510 {lab=pbias}
N 760 -510 1280 -510 {lab=pbias}
N 1280 -510 1280 -410 {lab=pbias}
N 1320 -380 1320 -350 {lab=low_tail}
N 1240 -350 1240 -320 {lab=low_tail}
N 1240 -350 1260 -350 {lab=low_tail}
N 1260 -350 1320 -350 {lab=low_tail}
N 1320 -350 1400 -350 {lab=low_tail}
N 1400 -350 1440 -350 {lab=low_tail}
N 1440 -350 1460 -350 {lab=low_tail}
N 1460 -350 1460 -320 {lab=low_tail}
N 1240 -290 1260 -290 {lab=low_tail}
N 1260 -350 1260 -290 {lab=low_tail}
N 1440 -290 1460 -290 {lab=low_tail}
N 1440 -350 1440 -290 {lab=low_tail}
N 1240 -260 1240 -150 {lab=low_diode}
N 1240 -150 1240 -120 {lab=low_diode}
N 1240 -150 1270 -150 {lab=low_diode}
N 1270 -150 1300 -150 {lab=low_diode}
N 1300 -150 1300 -90 {lab=low_diode}
N 1280 -90 1300 -90 {lab=low_diode}
N 1300 -90 1420 -90 {lab=low_diode}
N 1460 -260 1460 -150 {lab=low_stage}
N 1460 -150 1460 -120 {lab=low_stage}
N 1240 -60 1240 460 {lab=vss}
N 1460 -60 1460 460 {lab=vss}
N 1500 -290 1650 -290 {lab=ref_low}
N 1650 -290 1750 -290 {lab=ref_low}
N 1750 -290 1850 -290 {lab=ref_low}
N 1850 -340 1850 -290 {lab=ref_low}
N 1850 -290 1850 -240 {lab=ref_low}
N 1650 -290 1650 -260 {lab=ref_low}
N 2080 -600 2080 -440 {lab=vdd}
N 2080 -60 2080 460 {lab=vss}
N 1280 -510 2040 -510 {lab=pbias}
N 2040 -510 2040 -410 {lab=pbias}
N 1460 -150 1720 -150 {lab=low_stage}
N 1720 -150 1990 -150 {lab=low_stage}
N 1990 -150 1990 -90 {lab=low_stage}
N 1990 -90 2040 -90 {lab=low_stage}
N 2080 -380 2080 -250 {lab=below}
N 2080 -250 2080 -120 {lab=below}
N 2260 -600 2260 -340 {lab=vdd}
N 2260 -160 2260 460 {lab=vss}
N 2080 -250 2180 -250 {lab=below}
N 2180 -250 2220 -250 {lab=below}
N 2220 -310 2220 -250 {lab=below}
N 2220 -250 2220 -190 {lab=below}
N 2260 -280 2260 -250 {lab=below_n}
N 2260 -250 2260 -220 {lab=below_n}
N 2550 -600 2550 -380 {lab=vdd}
N 2550 -60 2550 460 {lab=vss}
N 2730 -60 2730 460 {lab=vss}
N 2550 -320 2550 -310 {lab=low_pull}
N 2550 -310 2550 -290 {lab=low_pull}
N 2260 -250 2340 -250 {lab=below_n}
N 2340 -250 2410 -250 {lab=below_n}
N 2410 -350 2510 -350 {lab=below_n}
N 2410 -350 2410 -250 {lab=below_n}
N 2410 -250 2410 -90 {lab=below_n}
N 2410 -90 2510 -90 {lab=below_n}
N 2550 -230 2550 -170 {lab=low}
N 2550 -170 2550 -120 {lab=low}
N 2550 -170 2730 -170 {lab=low}
N 2730 -170 2880 -170 {lab=low}
N 2880 -170 2930 -170 {lab=low}
N 2730 -170 2730 -120 {lab=low}
N 2880 -170 2880 -140 {lab=low}
N 2180 -250 2180 -160 {lab=below}
N 2180 -100 2180 460 {lab=vss}
N 3600 260 3600 460 {lab=vss}
N -140 370 950 370 {lab=nbias}
N 950 370 3560 370 {lab=nbias}
N 3560 230 3560 370 {lab=nbias}
N 3600 170 3600 200 {lab=high_tail}
N 3520 140 3520 170 {lab=high_tail}
N 3520 170 3600 170 {lab=high_tail}
N 3600 170 3700 170 {lab=high_tail}
N 3700 170 3740 170 {lab=high_tail}
N 3740 140 3740 170 {lab=high_tail}
N 3520 -10 3520 80 {lab=high_diode}
N 3520 -60 3520 -10 {lab=high_diode}
N 3520 -10 3550 -10 {lab=high_diode}
N 3550 -10 3580 -10 {lab=high_diode}
N 3580 -90 3580 -10 {lab=high_diode}
N 3560 -90 3580 -90 {lab=high_diode}
N 3580 -90 3700 -90 {lab=high_diode}
N 3740 -10 3740 80 {lab=high_stage}
N 3740 -60 3740 -10 {lab=high_stage}
N 3520 -600 3520 -120 {lab=vdd}
N 3740 -600 3740 -120 {lab=vdd}
N 3780 110 3930 110 {lab=ref_high}
N 3930 110 4030 110 {lab=ref_high}
N 4030 110 4130 110 {lab=ref_high}
N 4130 80 4130 110 {lab=ref_high}
N 4130 110 4130 170 {lab=ref_high}
N 3930 110 3930 140 {lab=ref_high}
N 4360 -600 4360 -260 {lab=vdd}
N 4360 260 4360 460 {lab=vss}
N 3560 370 4320 370 {lab=nbias}
N 4320 230 4320 370 {lab=nbias}
N 3740 -10 4000 -10 {lab=high_stage}
N 4000 -10 4270 -10 {lab=high_stage}
N 4270 -230 4270 -10 {lab=high_stage}
N 4270 -230 4320 -230 {lab=high_stage}
N 4360 -200 4360 -180 {lab=above_n}
N 4360 -180 4360 -30 {lab=above_n}
N 4360 -30 4360 50 {lab=above_n}
N 4360 50 4360 200 {lab=above_n}
N 4540 -600 4540 -120 {lab=vdd}
N 4540 60 4540 460 {lab=vss}
N 4360 -30 4500 -30 {lab=above_n}
N 4500 -90 4500 -30 {lab=above_n}
N 4500 -30 4500 30 {lab=above_n}
N 4540 -60 4540 -30 {lab=above}
N 4540 -30 4540 0 {lab=above}
N 4540 -30 4620 -30 {lab=above}
N 4830 -600 4830 -160 {lab=vdd}
N 4830 160 4830 460 {lab=vss}
N 5010 160 5010 460 {lab=vss}
N 4830 -100 4830 -80 {lab=high_pull}
N 4830 -80 4830 -70 {lab=high_pull}
N 4360 -180 4460 -180 {lab=above_n}
N 4460 -180 4500 -180 {lab=above_n}
N 4500 -180 4690 -180 {lab=above_n}
N 4690 -180 4690 -130 {lab=above_n}
N 4690 -130 4690 130 {lab=above_n}
N 4690 130 4790 130 {lab=above_n}
N 4690 -130 4790 -130 {lab=above_n}
N 4830 -10 4830 50 {lab=high}
N 4830 50 4830 100 {lab=high}
N 4830 50 5010 50 {lab=high}
N 5010 50 5160 50 {lab=high}
N 5160 50 5210 50 {lab=high}
N 5010 50 5010 100 {lab=high}
N 5160 50 5160 80 {lab=high}
N 4360 50 4460 50 {lab=above_n}
N 4460 50 4460 80 {lab=above_n}
N 4460 -600 4460 -430 {lab=vdd}
N 4460 -370 4460 -180 {lab=above_n}
N -1040 -600 -650 -600 {lab=vdd}
N -650 -600 -260 -600 {lab=vdd}
N -260 -600 -40 -600 {lab=vdd}
N -40 -600 1320 -600 {lab=vdd}
N 1320 -600 2080 -600 {lab=vdd}
N 2080 -600 2260 -600 {lab=vdd}
N 2260 -600 2550 -600 {lab=vdd}
N 2550 -600 3520 -600 {lab=vdd}
N 3520 -600 3740 -600 {lab=vdd}
N 3740 -600 4360 -600 {lab=vdd}
N 4360 -600 4460 -600 {lab=vdd}
N 4460 -600 4540 -600 {lab=vdd}
N 4540 -600 4830 -600 {lab=vdd}
N -1040 460 -650 460 {lab=vss}
N -650 460 -260 460 {lab=vss}
N -260 460 -40 460 {lab=vss}
N -40 460 420 460 {lab=vss}
N 420 460 440 460 {lab=vss}
N 440 460 930 460 {lab=vss}
N 930 460 1240 460 {lab=vss}
N 1240 460 1460 460 {lab=vss}
N 1460 460 2080 460 {lab=vss}
N 2080 460 2180 460 {lab=vss}
N 2180 460 2260 460 {lab=vss}
N 2260 460 2550 460 {lab=vss}
N 2550 460 2730 460 {lab=vss}
N 2730 460 3600 460 {lab=vss}
N 3600 460 4360 460 {lab=vss}
N 4360 460 4540 460 {lab=vss}
N 4540 460 4830 460 {lab=vss}
N 4830 460 5010 460 {lab=vss}
C {iopin.sym} -1040 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1040 460 0 1 {name=p2 lab=vss}
C {iopin.sym} 300 -460 0 1 {name=p3 lab=vreg}
C {ipin.sym} 810 -130 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -940 -290 0 0 {name=p5 lab=en}
C {opin.sym} 2930 -170 0 0 {name=p6 lab=low}
C {opin.sym} 5210 50 0 0 {name=p7 lab=high}
C {sky130_fd_pr/pfet3_01v8.sym} -670 -350 0 0 {name=MEP W=0.42 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -670 -230 0 0 {name=MEN W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -280 -410 0 0 {name=MBP W=1 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -410 0 1 {name=MBPOFF W=0.42 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -260 -270 0 0 {name=RB W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -280 -150 0 0 {name=MBS W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -280 -30 0 0 {name=MBN W=1 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -30 0 1 {name=MBNOFF W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 440 -400 0 0 {name=RT W=0.35 L=57.75 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 440 -310 0 0 {name=RH2 W=0.35 L=2.04 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 440 -190 0 0 {name=RM W=0.35 L=136.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 440 -70 0 0 {name=RH1 W=0.35 L=2.04 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 440 50 0 0 {name=RBOT W=0.35 L=97.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 460 160 0 1 {name=MLS W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 930 -70 0 0 {name=RIN W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 930 50 0 0 {name=CIN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1300 -410 0 0 {name=MLT W=1 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -290 0 0 {name=MLA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -290 0 1 {name=MLB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -90 0 1 {name=MLM1 W=1 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 -90 0 0 {name=MLM2 W=1 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1870 -370 0 1 {name=MLSU W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1870 -210 0 1 {name=MLSD W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -230 0 0 {name=CRL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2060 -410 0 0 {name=MLL W=1 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 -90 0 0 {name=MLG W=2 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 -310 0 0 {name=MLIP W=0.42 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 -190 0 0 {name=MLIN W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2530 -350 0 0 {name=MLP1 W=0.84 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2570 -260 0 1 {name=MLP2 W=0.84 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2530 -90 0 0 {name=MLN1 W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2710 -90 0 0 {name=MLN2 W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 2880 -110 0 0 {name=Cw1 m=1 value=2f}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -130 0 1 {name=MLOFF W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3580 230 0 0 {name=MHT W=1 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 110 0 0 {name=MHA W=4 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3760 110 0 1 {name=MHB W=4 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3540 -90 0 1 {name=MHM1 W=1 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3720 -90 0 0 {name=MHM2 W=1 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4150 50 0 1 {name=MHSD W=0.84 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4150 200 0 1 {name=MHSU W=0.84 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3930 170 0 0 {name=CRH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4340 -230 0 0 {name=MHG W=2 L=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4340 230 0 0 {name=MHL W=1 L=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4520 -90 0 0 {name=MHIP W=0.42 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4520 30 0 0 {name=MHIN W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4810 -130 0 0 {name=MHP1 W=0.84 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4850 -40 0 1 {name=MHP2 W=0.84 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4810 130 0 0 {name=MHN1 W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4990 130 0 0 {name=MHN2 W=0.42 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 5160 110 0 0 {name=Cw3 m=1 value=2f}
C {capa.sym} 4460 110 0 0 {name=Cw4 m=1 value=1f}
C {sky130_fd_pr/pfet3_01v8.sym} 4480 -400 0 1 {name=MHOFF W=0.42 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 -290 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 0 -410 0 1 {name=l2 lab=en}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -300 -150 0 0 {name=l4 lab=en}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=en}
C {lab_pin.sym} 540 -360 0 1 {name=l7 lab=high_up}
C {lab_pin.sym} 540 -250 0 1 {name=l8 lab=high_down}
C {lab_pin.sym} 540 -130 0 1 {name=l9 lab=low_up}
C {lab_pin.sym} 540 -10 0 1 {name=l10 lab=low_down}
C {lab_pin.sym} 910 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1850 -400 0 0 {name=l12 lab=low_up}
C {lab_pin.sym} 1850 -180 0 0 {name=l13 lab=low_down}
C {lab_pin.sym} 1650 -200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1890 -370 0 1 {name=l15 lab=below}
C {lab_pin.sym} 1890 -210 0 1 {name=l16 lab=below_n}
C {lab_pin.sym} 2590 -260 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 2690 -90 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 2880 -80 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2220 -130 0 1 {name=l20 lab=enb}
C {lab_pin.sym} 3480 110 0 0 {name=l21 lab=vsense}
C {lab_pin.sym} 4130 20 0 0 {name=l22 lab=high_down}
C {lab_pin.sym} 4130 230 0 0 {name=l23 lab=high_up}
C {lab_pin.sym} 3930 200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 4170 50 0 1 {name=l25 lab=above_n}
C {lab_pin.sym} 4170 200 0 1 {name=l26 lab=above}
C {lab_pin.sym} 4620 -30 0 1 {name=l27 lab=above}
C {lab_pin.sym} 4870 -40 0 1 {name=l28 lab=enb}
C {lab_pin.sym} 4970 130 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 5160 140 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 4460 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 4500 -400 0 1 {name=l32 lab=en}
C {lab_wire.sym} 760 -510 0 0 {name=w1 lab=pbias}
C {lab_wire.sym} 950 370 0 0 {name=w2 lab=nbias}
C {lab_wire.sym} -260 -210 0 0 {name=w3 lab=bias_switch}
C {lab_wire.sym} 440 100 0 0 {name=w4 lab=ladder_foot}
C {lab_wire.sym} 980 -10 0 0 {name=w5 lab=vsense}
C {lab_wire.sym} 1400 -350 0 0 {name=w6 lab=low_tail}
C {lab_wire.sym} 1270 -150 0 0 {name=w7 lab=low_diode}
C {lab_wire.sym} 1720 -150 0 0 {name=w8 lab=low_stage}
C {lab_wire.sym} 1750 -290 0 0 {name=w9 lab=ref_low}
C {lab_wire.sym} 2180 -250 0 0 {name=w10 lab=below}
C {lab_wire.sym} 2340 -250 0 0 {name=w11 lab=below_n}
C {lab_wire.sym} 2550 -310 0 0 {name=w12 lab=low_pull}
C {lab_wire.sym} 3700 170 0 0 {name=w13 lab=high_tail}
C {lab_wire.sym} 3550 -10 0 0 {name=w14 lab=high_diode}
C {lab_wire.sym} 4000 -10 0 0 {name=w15 lab=high_stage}
C {lab_wire.sym} 4030 110 0 0 {name=w16 lab=ref_high}
C {lab_wire.sym} 4500 -180 0 0 {name=w17 lab=above_n}
C {lab_wire.sym} 4830 -80 0 0 {name=w18 lab=high_pull}
