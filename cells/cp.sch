v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control} -1840 -340 0 0 0.3 0.3 {}
T {bias} -1240 -800 0 0 0.3 0.3 {}
T {current reference} -700 -800 0 0 0.3 0.3 {}
T {pump} 340 -220 0 0 0.3 0.3 {}
T {hold level} 1680 380 0 0 0.3 0.3 {}
T {replica amplifier} -1200 -20 0 0 0.3 0.3 {}
T {static logic, small} -1730 -218 0 0 0.2 0.2 {}
T {balanced edges} -1730 -98 0 0 0.2 0.2 {}
T {static logic, small} -1330 -218 0 0 0.2 0.2 {}
T {balanced edges} -1330 -98 0 0 0.2 0.2 {}
T {static logic, small} -930 -218 0 0 0.2 0.2 {}
T {balanced edges} -930 -98 0 0 0.2 0.2 {}
T {takes 20 ua sink} -1170 -598 0 1 0.2 0.2 {}
T {10 ua to nmos bias} -930 -598 0 0 0.2 0.2 {}
T {nmos bias diode} -930 -458 0 0 0.2 0.2 {}
T {10 ua tail} -490 -358 0 0 0.2 0.2 {}
T {large input pair} -610 -478 0 0 0.2 0.2 {}
T {large input pair} -390 -478 0 1 0.2 0.2 {}
T {mirror load} -630 -598 0 1 0.2 0.2 {}
T {mirror load} -370 -598 0 0 0.2 0.2 {}
T {one unit, sets 100 ua} 110 -598 0 0 0.2 0.2 {}
T {same type as filter r} 115 -440 0 0 0.2 0.2 {}
T {dominant pole, supply tracking} -200 -455 0 0 0.2 0.2 {}
T {base 200 ua} 230 22 0 0 0.2 0.2 {}
T {icp0 adds 200 ua} 830 22 0 0 0.2 0.2 {}
T {icp1 adds 400 ua} 1430 22 0 0 0.2 0.2 {}
T {static gate switch} 450 22 0 1 0.2 0.2 {}
T {static gate switch} 450 142 0 1 0.2 0.2 {}
T {parks unused segment} 750 -120 0 0 0.2 0.2 {}
T {static gate switch} 1050 22 0 1 0.2 0.2 {}
T {static gate switch} 1050 142 0 1 0.2 0.2 {}
T {parks unused segment} 1350 -120 0 0 0.2 0.2 {}
T {base 200 ua} 230 902 0 0 0.2 0.2 {}
T {icp0 adds 200 ua} 830 902 0 0 0.2 0.2 {}
T {icp1 adds 400 ua} 1430 902 0 0 0.2 0.2 {}
T {static gate switch} 450 782 0 1 0.2 0.2 {}
T {static gate switch} 450 902 0 1 0.2 0.2 {}
T {parks unused segment} 750 990 0 0 0.2 0.2 {}
T {static gate switch} 1050 782 0 1 0.2 0.2 {}
T {static gate switch} 1050 902 0 1 0.2 0.2 {}
T {parks unused segment} 1350 990 0 0 0.2 0.2 {}
T {unit current into diode} 50 782 0 0 0.2 0.2 {}
T {sink mirror diode} 30 902 0 1 0.2 0.2 {}
T {dumps to replica} 430 282 0 0 0.2 0.2 {}
T {dump kept on in hold} 710 282 0 0 0.2 0.2 {}
T {always on, matches hold} 430 402 0 0 0.2 0.2 {}
T {always on, matches hold} 430 522 0 0 0.2 0.2 {}
T {dumps from replica} 430 642 0 0 0.2 0.2 {}
T {dump kept on in hold} 710 642 0 0 0.2 0.2 {}
T {up switch to vcp} 1030 282 0 0 0.2 0.2 {}
T {off, matches dump side} 1310 282 0 0 0.2 0.2 {}
T {hold blocks pumping} 1030 402 0 0 0.2 0.2 {}
T {hold blocks pumping} 1030 522 0 0 0.2 0.2 {}
T {down switch to vcp} 1030 642 0 0 0.2 0.2 {}
T {off, matches dump side} 1310 642 0 0 0.2 0.2 {}
T {dominant pole of replica} 115 575 0 0 0.2 0.2 {}
T {connects vcp in hold} 1810 602 0 0 0.2 0.2 {}
T {low on resistance at 0.85 v} 1810 722 0 0 0.2 0.2 {}
T {9.5 kohm, 0.85 v divider} 2015 602 0 0 0.2 0.2 {}
T {8.5 kohm, 100 ua divider} 2015 722 0 0 0.2 0.2 {}
T {gain k, folded} -950 122 0 1 0.2 0.2 {}
T {diode loads, low gain} -650 122 0 0 0.2 0.2 {}
T {diode loads, low gain} -350 122 0 1 0.2 0.2 {}
T {gain k into diode} -210 122 0 0 0.2 0.2 {}
T {unity fold mirror} -1150 282 0 1 0.2 0.2 {}
T {unity fold mirror} -930 282 0 0 0.2 0.2 {}
T {nmos pair, upper range} -650 282 0 0 0.2 0.2 {}
T {nmos pair, upper range} -350 282 0 1 0.2 0.2 {}
T {replica pair tails} -490 402 0 0 0.2 0.2 {}
T {20 ua pmos pair tail, from vbp} -490 582 0 0 0.2 0.2 {}
T {unity fold mirror} -1150 702 0 1 0.2 0.2 {}
T {unity fold mirror} -930 702 0 0 0.2 0.2 {}
T {pmos pair, lower range} -650 702 0 0 0.2 0.2 {}
T {pmos pair, lower range} -350 702 0 1 0.2 0.2 {}
T {gain k, folded} -950 822 0 1 0.2 0.2 {}
T {diode loads, low gain} -650 822 0 0 0.2 0.2 {}
T {diode loads, low gain} -350 822 0 1 0.2 0.2 {}
T {gain k from diode} -210 822 0 0 0.2 0.2 {}
T {wire load} -5 -510 0 0 0.2 0.2 {}
T {wire load} 155 935 0 0 0.2 0.2 {}
T {wire load} 1575 250 0 0 0.2 0.2 {}
T {wire load} 1575 730 0 0 0.2 0.2 {}
T {wire load} 255 520 0 0 0.2 0.2 {}
T {wire load} 2135 490 0 0 0.2 0.2 {}
T {wire load} 1455 370 0 0 0.2 0.2 {}
T {wire load} 1455 610 0 0 0.2 0.2 {}
T {wire load} 865 370 0 1 0.2 0.2 {}
T {wire load} 865 610 0 1 0.2 0.2 {}
T {wire load} 295 -490 0 0 0.2 0.2 {}
T {quiet level} 1680 -60 0 0 0.3 0.3 {}
T {500 kohm, leakage only} 1815 90 0 0 0.2 0.2 {}
T {11 pf, 30 khz corner} 1815 258 0 0 0.2 0.2 {}
T {switch wells, the parked switch's gate and holdb run from here,} 1680 -30 0 0 0.2 0.2 {}
T {because from vdd their junctions and gates put the ripple on vcp} 1680 -12 0 0 0.2 0.2 {}
T {replica tail bias} -1460 260 0 0 0.3 0.3 {}
T {from vbp, not ib: tails from ib follow the bias block's spread} -1460 290 0 0 0.2 0.2 {}
T {and their offset moved the sink by 5 % at twice the current} -1460 308 0 0 0.2 0.2 {}
T {10 ua from vbp} -1340 382 0 0 0.2 0.2 {}
T {tail diode} -1340 502 0 0 0.2 0.2 {}
N -1740 -290 -1740 -270 {lab=vdd}
N -1740 -210 -1740 -180 {lab=icp0b}
N -1740 -180 -1740 -150 {lab=icp0b}
N -1740 -90 -1740 -70 {lab=vss}
N -1780 -240 -1800 -240 {lab=icp0}
N -1800 -240 -1800 -180 {lab=icp0}
N -1800 -180 -1800 -120 {lab=icp0}
N -1800 -120 -1780 -120 {lab=icp0}
N -1860 -180 -1800 -180 {lab=icp0}
N -1740 -180 -1620 -180 {lab=icp0b}
N -1340 -290 -1340 -270 {lab=vdd}
N -1340 -210 -1340 -180 {lab=icp1b}
N -1340 -180 -1340 -150 {lab=icp1b}
N -1340 -90 -1340 -70 {lab=vss}
N -1380 -240 -1400 -240 {lab=icp1}
N -1400 -240 -1400 -180 {lab=icp1}
N -1400 -180 -1400 -120 {lab=icp1}
N -1400 -120 -1380 -120 {lab=icp1}
N -1460 -180 -1400 -180 {lab=icp1}
N -1340 -180 -1220 -180 {lab=icp1b}
N -940 -290 -940 -270 {lab=quiet}
N -940 -210 -940 -180 {lab=holdb}
N -940 -180 -940 -150 {lab=holdb}
N -940 -90 -940 -70 {lab=vss}
N -980 -240 -1000 -240 {lab=hold}
N -1000 -240 -1000 -180 {lab=hold}
N -1000 -180 -1000 -120 {lab=hold}
N -1000 -120 -980 -120 {lab=hold}
N -1060 -180 -1000 -180 {lab=hold}
N -940 -180 -820 -180 {lab=holdb}
N -1160 -680 -1160 -650 {lab=vdd}
N -940 -680 -940 -650 {lab=vdd}
N -1120 -620 -1080 -620 {lab=ib}
N -1080 -620 -980 -620 {lab=ib}
N -1080 -620 -1080 -560 {lab=ib}
N -1080 -560 -1160 -560 {lab=ib}
N -1160 -590 -1160 -560 {lab=ib}
N -1160 -560 -1240 -560 {lab=ib}
N -940 -590 -940 -560 {lab=nbias}
N -940 -560 -940 -530 {lab=nbias}
N -940 -530 -940 -510 {lab=nbias}
N -980 -480 -1000 -480 {lab=nbias}
N -1000 -480 -1000 -560 {lab=nbias}
N -1000 -560 -940 -560 {lab=nbias}
N -940 -530 -820 -530 {lab=nbias}
N -820 -530 -820 -380 {lab=nbias}
N -820 -380 -540 -380 {lab=nbias}
N -940 -450 -940 -420 {lab=vss}
N -620 -680 -620 -650 {lab=vdd}
N -380 -680 -380 -650 {lab=vdd}
N -580 -620 -540 -620 {lab=a1d}
N -540 -620 -420 -620 {lab=a1d}
N -540 -620 -540 -570 {lab=a1d}
N -540 -570 -620 -570 {lab=a1d}
N -620 -590 -620 -570 {lab=a1d}
N -620 -570 -620 -530 {lab=a1d}
N -380 -590 -380 -560 {lab=vbp}
N -380 -560 -380 -530 {lab=vbp}
N -380 -560 -120 -560 {lab=vbp}
N -120 -560 -20 -560 {lab=vbp}
N -20 -560 40 -560 {lab=vbp}
N 40 -560 40 -620 {lab=vbp}
N 40 -620 60 -620 {lab=vbp}
N -340 -500 -320 -500 {lab=vbg}
N -620 -470 -620 -440 {lab=tail1}
N -620 -440 -500 -440 {lab=tail1}
N -500 -440 -380 -440 {lab=tail1}
N -380 -440 -380 -470 {lab=tail1}
N -500 -440 -500 -410 {lab=tail1}
N -500 -350 -500 -320 {lab=vss}
N -120 -500 -120 -480 {lab=vdd}
N -20 -500 -20 -480 {lab=vss}
N 100 -680 100 -650 {lab=vdd}
N 100 -590 100 -540 {lab=vr}
N 100 -540 100 -510 {lab=vr}
N 100 -450 100 -420 {lab=vss}
N 100 -540 280 -540 {lab=vr}
N 280 -540 340 -540 {lab=vr}
N 280 -480 280 -460 {lab=vss}
N 340 -540 340 -740 {lab=vr}
N 340 -740 -740 -740 {lab=vr}
N -740 -740 -740 -500 {lab=vr}
N -740 -500 -660 -500 {lab=vr}
N 220 -140 740 -140 {lab=vdd}
N 740 -140 820 -140 {lab=vdd}
N 820 -140 1340 -140 {lab=vdd}
N 1340 -140 1420 -140 {lab=vdd}
N 220 -140 220 -30 {lab=vdd}
N 220 30 220 200 {lab=pd}
N 140 0 180 0 {lab=vbp}
N 820 -140 820 -30 {lab=vdd}
N 820 30 820 200 {lab=pd}
N 1420 -140 1420 -30 {lab=vdd}
N 1420 30 1420 200 {lab=pd}
N 740 -140 740 -90 {lab=vdd}
N 740 -30 740 0 {lab=gp1}
N 680 -60 700 -60 {lab=icp0}
N 600 0 740 0 {lab=gp1}
N 740 0 780 0 {lab=gp1}
N 460 -30 460 -50 {lab=gp1}
N 460 -50 600 -50 {lab=gp1}
N 600 -50 600 0 {lab=gp1}
N 600 0 600 170 {lab=gp1}
N 600 170 460 170 {lab=gp1}
N 460 170 460 150 {lab=gp1}
N 460 30 460 60 {lab=vbp}
N 460 60 460 90 {lab=vbp}
N 360 60 460 60 {lab=vbp}
N 500 0 520 0 {lab=icp0}
N 500 120 520 120 {lab=icp0b}
N 1340 -140 1340 -90 {lab=vdd}
N 1340 -30 1340 0 {lab=gp2}
N 1280 -60 1300 -60 {lab=icp1}
N 1200 0 1340 0 {lab=gp2}
N 1340 0 1380 0 {lab=gp2}
N 1060 -30 1060 -50 {lab=gp2}
N 1060 -50 1200 -50 {lab=gp2}
N 1200 -50 1200 0 {lab=gp2}
N 1200 0 1200 170 {lab=gp2}
N 1200 170 1060 170 {lab=gp2}
N 1060 170 1060 150 {lab=gp2}
N 1060 30 1060 60 {lab=vbp}
N 1060 60 1060 90 {lab=vbp}
N 960 60 1060 60 {lab=vbp}
N 1100 0 1120 0 {lab=icp1}
N 1100 120 1120 120 {lab=icp1b}
N 220 200 420 200 {lab=pd}
N 420 200 700 200 {lab=pd}
N 700 200 820 200 {lab=pd}
N 820 200 1020 200 {lab=pd}
N 1020 200 1300 200 {lab=pd}
N 1300 200 1420 200 {lab=pd}
N 1420 200 1560 200 {lab=pd}
N 1560 260 1560 280 {lab=vss}
N 420 200 420 230 {lab=pd}
N 700 200 700 230 {lab=pd}
N 1020 200 1020 230 {lab=pd}
N 1300 200 1300 230 {lab=pd}
N 340 260 380 260 {lab=up}
N 640 260 660 260 {lab=holdb}
N 420 290 420 320 {lab=xr}
N 420 320 420 350 {lab=xr}
N 420 320 700 320 {lab=xr}
N 700 290 700 320 {lab=xr}
N 700 320 880 320 {lab=xr}
N 880 380 880 400 {lab=vss}
N 360 380 380 380 {lab=vss}
N 420 410 420 440 {lab=vrep}
N 420 440 420 470 {lab=vrep}
N 420 440 240 440 {lab=vrep}
N 240 440 100 440 {lab=vrep}
N 100 440 -180 440 {lab=vrep}
N 100 440 100 470 {lab=vrep}
N 100 530 100 560 {lab=vss}
N 240 440 240 470 {lab=vrep}
N 240 530 240 560 {lab=vss}
N 360 500 380 500 {lab=vdd}
N 420 530 420 560 {lab=xs}
N 420 560 420 590 {lab=xs}
N 420 560 700 560 {lab=xs}
N 700 560 700 590 {lab=xs}
N 700 560 880 560 {lab=xs}
N 880 620 880 640 {lab=vss}
N 340 620 380 620 {lab=dnb}
N 640 620 660 620 {lab=hold}
N 420 650 420 680 {lab=nd}
N 700 650 700 680 {lab=nd}
N 940 260 980 260 {lab=upb}
N 1240 260 1260 260 {lab=quiet}
N 1020 290 1020 320 {lab=xu}
N 1020 320 1020 350 {lab=xu}
N 1020 320 1300 320 {lab=xu}
N 1300 290 1300 320 {lab=xu}
N 1300 320 1440 320 {lab=xu}
N 1440 380 1440 400 {lab=vss}
N 940 380 980 380 {lab=hold}
N 1020 410 1020 440 {lab=vcp}
N 1020 440 1020 470 {lab=vcp}
N 940 500 980 500 {lab=holdb}
N 1020 530 1020 560 {lab=xd}
N 1020 560 1020 590 {lab=xd}
N 1020 560 1300 560 {lab=xd}
N 1300 560 1300 590 {lab=xd}
N 1300 560 1440 560 {lab=xd}
N 1440 620 1440 640 {lab=vss}
N 940 620 980 620 {lab=dn}
N 1240 620 1260 620 {lab=vss}
N 1020 650 1020 680 {lab=nd}
N 1300 650 1300 680 {lab=nd}
N 220 680 420 680 {lab=nd}
N 420 680 700 680 {lab=nd}
N 700 680 820 680 {lab=nd}
N 820 680 1020 680 {lab=nd}
N 1020 680 1300 680 {lab=nd}
N 1300 680 1420 680 {lab=nd}
N 1420 680 1560 680 {lab=nd}
N 1560 740 1560 760 {lab=vss}
N 220 680 220 850 {lab=nd}
N 820 680 820 850 {lab=nd}
N 1420 680 1420 850 {lab=nd}
N 220 910 220 1020 {lab=vss}
N 80 880 120 880 {lab=vbn}
N 120 880 140 880 {lab=vbn}
N 140 880 180 880 {lab=vbn}
N 140 940 140 1020 {lab=vss}
N 120 880 120 820 {lab=vbn}
N 120 820 40 820 {lab=vbn}
N 40 850 40 820 {lab=vbn}
N 40 790 40 820 {lab=vbn}
N 40 730 40 700 {lab=vdd}
N -20 760 0 760 {lab=vbp}
N 40 910 40 1020 {lab=vss}
N 40 1020 140 1020 {lab=vss}
N 140 1020 220 1020 {lab=vss}
N 220 1020 740 1020 {lab=vss}
N 740 1020 820 1020 {lab=vss}
N 820 1020 1340 1020 {lab=vss}
N 1340 1020 1420 1020 {lab=vss}
N 820 910 820 1020 {lab=vss}
N 1420 910 1420 1020 {lab=vss}
N 600 880 740 880 {lab=gn1}
N 740 880 780 880 {lab=gn1}
N 740 880 740 910 {lab=gn1}
N 740 970 740 1020 {lab=vss}
N 680 940 700 940 {lab=icp0b}
N 460 730 460 710 {lab=gn1}
N 460 710 600 710 {lab=gn1}
N 600 710 600 880 {lab=gn1}
N 600 880 600 930 {lab=gn1}
N 600 930 460 930 {lab=gn1}
N 460 930 460 910 {lab=gn1}
N 460 790 460 820 {lab=vbn}
N 460 820 460 850 {lab=vbn}
N 360 820 460 820 {lab=vbn}
N 500 760 520 760 {lab=icp0}
N 500 880 520 880 {lab=icp0b}
N 1200 880 1340 880 {lab=gn2}
N 1340 880 1380 880 {lab=gn2}
N 1340 880 1340 910 {lab=gn2}
N 1340 970 1340 1020 {lab=vss}
N 1280 940 1300 940 {lab=icp1b}
N 1060 730 1060 710 {lab=gn2}
N 1060 710 1200 710 {lab=gn2}
N 1200 710 1200 880 {lab=gn2}
N 1200 880 1200 930 {lab=gn2}
N 1200 930 1060 930 {lab=gn2}
N 1060 930 1060 910 {lab=gn2}
N 1060 790 1060 820 {lab=vbn}
N 1060 820 1060 850 {lab=vbn}
N 960 820 1060 820 {lab=vbn}
N 1100 760 1120 760 {lab=icp1}
N 1100 880 1120 880 {lab=icp1b}
N 1020 440 1640 440 {lab=vcp}
N 1640 440 1800 440 {lab=vcp}
N 1800 440 2120 440 {lab=vcp}
N 2120 440 2200 440 {lab=vcp}
N 1800 440 1800 550 {lab=vcp}
N 1720 580 1760 580 {lab=hold}
N 1720 700 1760 700 {lab=holdb}
N 1800 610 1800 640 {lab=vhold}
N 1800 640 1800 670 {lab=vhold}
N 1800 640 2000 640 {lab=vhold}
N 1800 730 1800 750 {lab=vcp}
N 1800 750 1640 750 {lab=vcp}
N 1640 750 1640 440 {lab=vcp}
N 2000 520 2000 550 {lab=vdd}
N 2000 610 2000 640 {lab=vhold}
N 2000 640 2000 670 {lab=vhold}
N 2000 730 2000 760 {lab=vss}
N 2120 500 2120 520 {lab=vss}
N -940 40 -940 70 {lab=vdd}
N -660 40 -660 70 {lab=vdd}
N -340 40 -340 70 {lab=vdd}
N -220 40 -220 70 {lab=vdd}
N -900 100 -740 100 {lab=pa}
N -740 100 -700 100 {lab=pa}
N -740 100 -740 150 {lab=pa}
N -740 150 -660 150 {lab=pa}
N -660 130 -660 150 {lab=pa}
N -660 150 -660 230 {lab=pa}
N -300 100 -280 100 {lab=pb}
N -280 100 -260 100 {lab=pb}
N -280 100 -280 150 {lab=pb}
N -280 150 -340 150 {lab=pb}
N -340 130 -340 150 {lab=pb}
N -340 150 -340 230 {lab=pb}
N -220 130 -220 160 {lab=vbn}
N -940 130 -940 190 {lab=na}
N -940 190 -940 230 {lab=na}
N -1100 260 -1020 260 {lab=na}
N -1020 260 -980 260 {lab=na}
N -1020 260 -1020 190 {lab=na}
N -1020 190 -940 190 {lab=na}
N -1140 230 -1140 200 {lab=vbn}
N -1140 290 -1140 320 {lab=vss}
N -940 290 -940 320 {lab=vss}
N -700 260 -720 260 {lab=vcp}
N -720 260 -720 470 {lab=vcp}
N -720 470 -720 680 {lab=vcp}
N -720 680 -700 680 {lab=vcp}
N -720 470 -760 470 {lab=vcp}
N -660 290 -660 320 {lab=tailn}
N -660 320 -500 320 {lab=tailn}
N -500 320 -340 320 {lab=tailn}
N -340 320 -340 290 {lab=tailn}
N -500 320 -500 350 {lab=tailn}
N -580 380 -540 380 {lab=nrep}
N -500 410 -500 440 {lab=vss}
N -300 260 -180 260 {lab=vrep}
N -180 260 -180 440 {lab=vrep}
N -180 440 -180 680 {lab=vrep}
N -180 680 -300 680 {lab=vrep}
N -500 500 -500 530 {lab=vdd}
N -580 560 -540 560 {lab=vbp}
N -500 590 -500 620 {lab=tailp}
N -660 620 -500 620 {lab=tailp}
N -500 620 -340 620 {lab=tailp}
N -660 620 -660 650 {lab=tailp}
N -340 620 -340 650 {lab=tailp}
N -660 680 -660 650 {lab=tailp}
N -340 680 -340 650 {lab=tailp}
N -660 710 -660 750 {lab=nc}
N -660 750 -660 770 {lab=nc}
N -900 800 -740 800 {lab=nc}
N -740 800 -700 800 {lab=nc}
N -740 800 -740 750 {lab=nc}
N -740 750 -660 750 {lab=nc}
N -940 710 -940 740 {lab=pc}
N -940 740 -940 770 {lab=pc}
N -1100 680 -1020 680 {lab=pc}
N -1020 680 -980 680 {lab=pc}
N -1020 680 -1020 740 {lab=pc}
N -1020 740 -940 740 {lab=pc}
N -1140 710 -1140 740 {lab=vbn}
N -1140 620 -1140 650 {lab=vdd}
N -940 620 -940 650 {lab=vdd}
N -340 710 -340 750 {lab=ne}
N -340 750 -340 770 {lab=ne}
N -300 800 -280 800 {lab=ne}
N -280 800 -260 800 {lab=ne}
N -280 800 -280 750 {lab=ne}
N -280 750 -340 750 {lab=ne}
N -220 770 -220 740 {lab=vbn}
N -660 830 -660 860 {lab=vss}
N -340 830 -340 860 {lab=vss}
N -940 830 -940 860 {lab=vss}
N -220 830 -220 860 {lab=vss}
N 1800 0 1800 30 {lab=vdd}
N 1800 90 1800 160 {lab=quiet}
N 1800 160 1800 190 {lab=quiet}
N 1800 160 1920 160 {lab=quiet}
N 1800 250 1800 280 {lab=vss}
N -1360 340 -1360 370 {lab=vdd}
N -1420 400 -1400 400 {lab=vbp}
N -1360 430 -1360 460 {lab=nrep}
N -1360 460 -1360 490 {lab=nrep}
N -1400 520 -1420 520 {lab=nrep}
N -1420 520 -1420 460 {lab=nrep}
N -1420 460 -1360 460 {lab=nrep}
N -1360 460 -1280 460 {lab=nrep}
N -1360 550 -1360 580 {lab=vss}
C {iopin.sym} -1900 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1900 -760 0 1 {name=p2 lab=vss}
C {ipin.sym} 340 260 0 0 {name=p3 lab=up}
C {ipin.sym} 940 260 0 0 {name=p4 lab=upb}
C {ipin.sym} 940 620 0 0 {name=p5 lab=dn}
C {ipin.sym} 340 620 0 0 {name=p6 lab=dnb}
C {ipin.sym} -320 -500 0 1 {name=p7 lab=vbg}
C {iopin.sym} -1240 -560 0 1 {name=p8 lab=ib}
C {ipin.sym} -1860 -180 0 0 {name=p9 lab=icp0}
C {ipin.sym} -1460 -180 0 0 {name=p10 lab=icp1}
C {ipin.sym} -1060 -180 0 0 {name=p11 lab=hold}
C {iopin.sym} 2200 440 0 0 {name=p12 lab=vcp}
C {sky130_fd_pr/pfet3_01v8.sym} -1760 -240 0 0 {name=Mi0p W=1 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1760 -120 0 0 {name=Mi0n W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -1360 -240 0 0 {name=Mi1p W=1 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1360 -120 0 0 {name=Mi1n W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -960 -240 0 0 {name=Mi2p W=1 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -960 -120 0 0 {name=Mi2n W=0.5 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1140 -620 0 1 {name=Mb0 W=8 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -960 -620 0 0 {name=Mb1 W=4 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -960 -480 0 0 {name=Mb2 W=2 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -520 -380 0 0 {name=Mb3 W=2 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -520 380 0 0 {name=Mb4 W=4 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -520 560 0 0 {name=Mb5 W=8 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1380 400 0 0 {name=Mb6 W=4 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1380 520 0 0 {name=Mb7 W=2 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -640 -500 0 0 {name=Ma1 W=4 L=1 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -360 -500 0 1 {name=Ma2 W=4 L=1 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -600 -620 0 1 {name=Ma3 W=2 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -400 -620 0 0 {name=Ma4 W=2 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 80 -620 0 0 {name=Mref W=40 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 100 -480 0 0 {name=Rset W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -530 0 0 {name=Cc1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 0 0 0 {name=Mp0 W=42 L=1 body=vdd nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 0 0 0 {name=Mp1 W=42 L=1 body=vdd nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 0 0 0 {name=Mp2 W=42 L=1 body=vdd nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 200 880 0 0 {name=Mn0 W=20 L=1 body=vss nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 800 880 0 0 {name=Mn1 W=20 L=1 body=vss nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 880 0 0 {name=Mn2 W=20 L=1 body=vss nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 480 0 0 1 {name=Mgp1n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 480 120 0 1 {name=Mgp1p W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -60 0 0 {name=Mgp1o W=1 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 480 760 0 1 {name=Mgn1n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 480 880 0 1 {name=Mgn1p W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 720 940 0 0 {name=Mgn1o W=1 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 0 0 1 {name=Mgp2n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 120 0 1 {name=Mgp2p W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 -60 0 0 {name=Mgp2o W=1 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 760 0 1 {name=Mgn2n W=2 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 880 0 1 {name=Mgn2p W=2 L=0.15 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 940 0 0 {name=Mgn2o W=1 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 260 0 0 {name=Msu W=40 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 380 0 0 {name=Msh W=40 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 260 0 0 {name=Msx W=40 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 400 260 0 0 {name=Msd W=40 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 400 380 0 0 {name=Mse W=40 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 680 260 0 0 {name=Msb W=40 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 620 0 0 {name=Mtu W=20 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 500 0 0 {name=Mth W=20 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 620 0 0 {name=Mtx W=20 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 400 620 0 0 {name=Mtd W=20 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 400 500 0 0 {name=Mte W=20 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 680 620 0 0 {name=Mtb W=20 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=Crep model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 20 760 0 0 {name=Mfix W=40 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 60 880 0 1 {name=Mdio W=20 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -680 260 0 0 {name=Mr1 W=8 L=1 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -320 260 0 1 {name=Mr2 W=8 L=1 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -680 100 0 0 {name=Mr3 W=2 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -320 100 0 1 {name=Mr4 W=2 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -240 100 0 0 {name=Mr5 W=8 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -920 100 0 1 {name=Mr6 W=8 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -960 260 0 0 {name=Mr7 W=1 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1120 260 0 1 {name=Mr8 W=1 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 680 0 0 {name=Mr9 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 680 0 1 {name=Mr10 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -680 800 0 0 {name=Mr11 W=1 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -320 800 0 1 {name=Mr12 W=1 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -920 800 0 1 {name=Mr13 W=4 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -960 680 0 0 {name=Mr14 W=2 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1120 680 0 1 {name=Mr15 W=2 L=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -240 800 0 0 {name=Mr16 W=4 L=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 2000 580 0 0 {name=Rh1 W=1 L=28.06 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 700 0 0 {name=Rh2 W=1 L=24.99 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 580 0 0 {name=Mh1 W=4 L=0.15 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 700 0 0 {name=Mh2 W=8 L=0.15 body=quiet nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} -20 -530 0 0 {name=Cw1 m=1 value=10f}
C {capa.sym} 140 910 0 0 {name=Cw2 m=1 value=10f}
C {capa.sym} 1560 230 0 0 {name=Cw3 m=1 value=15f}
C {capa.sym} 1560 710 0 0 {name=Cw4 m=1 value=15f}
C {capa.sym} 240 500 0 0 {name=Cw5 m=1 value=10f}
C {capa.sym} 2120 470 0 0 {name=Cw6 m=1 value=10f}
C {capa.sym} 1440 350 0 0 {name=Cw7 m=1 value=3f}
C {capa.sym} 1440 590 0 0 {name=Cw8 m=1 value=3f}
C {capa.sym} 880 350 0 0 {name=Cw9 m=1 value=3f}
C {capa.sym} 880 590 0 0 {name=Cw10 m=1 value=3f}
C {capa.sym} 280 -510 0 0 {name=Cw11 m=1 value=3f}
C {lab_pin.sym} -1740 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1740 -70 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1620 -180 0 1 {name=l3 lab=icp0b}
C {lab_pin.sym} -1340 -290 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -1340 -70 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -1220 -180 0 1 {name=l6 lab=icp1b}
C {lab_pin.sym} -940 -290 0 0 {name=l7 lab=quiet}
C {lab_pin.sym} -940 -70 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -820 -180 0 1 {name=l9 lab=holdb}
C {lab_pin.sym} -1160 -680 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -940 -680 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -940 -420 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -620 -680 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -380 -680 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -500 -320 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -120 -480 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 100 -680 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 100 -420 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 80 -480 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 280 -460 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 -140 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 680 -60 0 0 {name=l24 lab=icp0}
C {lab_pin.sym} 360 60 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 520 0 0 1 {name=l26 lab=icp0}
C {lab_pin.sym} 520 120 0 1 {name=l27 lab=icp0b}
C {lab_pin.sym} 1280 -60 0 0 {name=l28 lab=icp1}
C {lab_pin.sym} 960 60 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 1120 0 0 1 {name=l30 lab=icp1}
C {lab_pin.sym} 1120 120 0 1 {name=l31 lab=icp1b}
C {lab_pin.sym} 1560 280 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 640 260 0 0 {name=l33 lab=holdb}
C {lab_pin.sym} 880 400 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 360 380 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 100 560 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 240 560 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 360 500 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 640 620 0 0 {name=l40 lab=hold}
C {lab_pin.sym} 1240 260 0 0 {name=l41 lab=quiet}
C {lab_pin.sym} 1440 400 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 940 380 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 940 500 0 0 {name=l44 lab=holdb}
C {lab_pin.sym} 1440 640 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1240 620 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1560 760 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 40 700 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 40 1020 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 680 940 0 0 {name=l52 lab=icp0b}
C {lab_pin.sym} 360 820 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 520 760 0 1 {name=l54 lab=icp0}
C {lab_pin.sym} 520 880 0 1 {name=l55 lab=icp0b}
C {lab_pin.sym} 1280 940 0 0 {name=l56 lab=icp1b}
C {lab_pin.sym} 960 820 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 1120 760 0 1 {name=l58 lab=icp1}
C {lab_pin.sym} 1120 880 0 1 {name=l59 lab=icp1b}
C {lab_pin.sym} 1720 580 0 0 {name=l60 lab=hold}
C {lab_pin.sym} 1720 700 0 0 {name=l61 lab=holdb}
C {lab_pin.sym} 2000 520 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1980 580 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2000 760 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -940 40 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -660 40 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} -340 40 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -220 40 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} -220 160 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} -1140 200 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} -1140 320 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -940 320 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -760 470 0 0 {name=l75 lab=vcp}
C {lab_pin.sym} -580 380 0 0 {name=l76 lab=nrep}
C {lab_pin.sym} -500 440 0 0 {name=l77 lab=vss}
C {lab_pin.sym} -500 500 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -580 560 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} -1140 740 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} -1140 620 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -940 620 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -220 740 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} -660 860 0 0 {name=l84 lab=vss}
C {lab_pin.sym} -340 860 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -940 860 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -220 860 0 0 {name=l87 lab=vss}
C {lab_wire.sym} -580 -570 0 0 {name=l88 lab=a1d}
C {lab_wire.sym} -260 -560 0 0 {name=l89 lab=vbp}
C {lab_wire.sym} -560 -440 0 0 {name=l90 lab=tail1}
C {lab_wire.sym} -200 -740 0 0 {name=l91 lab=vr}
C {lab_wire.sym} -680 -380 0 0 {name=l92 lab=nbias}
C {lab_wire.sym} 320 200 0 0 {name=l93 lab=pd}
C {lab_wire.sym} 320 680 0 0 {name=l94 lab=nd}
C {lab_wire.sym} 560 320 0 0 {name=l95 lab=xr}
C {lab_wire.sym} 560 560 0 0 {name=l96 lab=xs}
C {lab_wire.sym} 1160 320 0 0 {name=l97 lab=xu}
C {lab_wire.sym} 1160 560 0 0 {name=l98 lab=xd}
C {lab_wire.sym} 0 440 0 0 {name=l99 lab=vrep}
C {lab_wire.sym} 80 820 0 0 {name=l100 lab=vbn}
C {lab_wire.sym} 680 0 0 0 {name=l101 lab=gp1}
C {lab_wire.sym} 1280 0 0 0 {name=l102 lab=gp2}
C {lab_wire.sym} 680 880 0 0 {name=l103 lab=gn1}
C {lab_wire.sym} 1280 880 0 0 {name=l104 lab=gn2}
C {lab_wire.sym} 1900 640 0 0 {name=l105 lab=vhold}
C {lab_wire.sym} -600 320 0 0 {name=l106 lab=tailn}
C {lab_wire.sym} -600 620 0 0 {name=l107 lab=tailp}
C {lab_wire.sym} -700 150 0 0 {name=l108 lab=pa}
C {lab_wire.sym} -300 150 0 0 {name=l109 lab=pb}
C {lab_wire.sym} -980 190 0 0 {name=l110 lab=na}
C {lab_wire.sym} -700 750 0 0 {name=l111 lab=nc}
C {lab_wire.sym} -300 750 0 0 {name=l112 lab=ne}
C {lab_wire.sym} -980 740 0 0 {name=l113 lab=pc}
C {sky130_fd_pr/res_high_po.sym} 1800 60 0 0 {name=Rquiet W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 220 0 0 {name=Cquiet model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1780 60 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1800 280 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1920 160 0 1 {name=l117 lab=quiet}
C {lab_pin.sym} -1360 340 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} -1420 400 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} -1360 580 0 0 {name=l120 lab=vss}
C {lab_wire.sym} -1300 460 0 0 {name=l121 lab=nrep}
