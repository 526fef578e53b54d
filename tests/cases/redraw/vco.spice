* xschem netlist of the vco schematic before its redraw, with the varactor gate bias change applied (M9 and M10 mult 1 to 8, C7 10 x 10 to 30 x 30 um, R4 and R5 L 5 to 1.5 um) and the tail gate's switched filter (R1 L 10 to 75 um, M23 across it, port hold), and M2 mult 90 to 100
.subckt vco vreg vss vctrl b0 b1 b2 b3 ib hold outp outn
*.PININFO vreg:B vss:B vctrl:I b0:I b1:I b2:I b3:I ib:B hold:I outp:O outn:O
XM1 ib ib vreg vreg sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 tgate ib vss sky130_fd_pr__res_high_po W=0.35 L=300 mult=1 m=1
XM23 ib hold tgate vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 tgate vreg sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XM2 tail tgate vreg vreg sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=100 m=100
XM3 outp outn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 outn outp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=200 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=200 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
L1 outp coil1 0.75n m=1
R2 coil1 coilc 1.1 m=1
R3 coilc coil2 1.1 m=1
L2 coil2 outn 0.75n m=1
C2 outp vss 40f m=1
C3 outn vss 40f m=1
XC4 outp outn sky130_fd_pr__cap_mim_m3_1 W=21.5 L=21.5 MF=1 m=1
XC5 outp vgp sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
XC6 outn vgn sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
XM7 vss vgp vss vctrl sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=22 m=22
XM8 vss vgn vss vctrl sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=22 m=22
XR4 vbias vgp vss sky130_fd_pr__res_high_po W=0.35 L=1.5 mult=1 m=1
XR5 vbias vgn vss sky130_fd_pr__res_high_po W=0.35 L=1.5 mult=1 m=1
XM9 vbias tgate vreg vreg sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XM10 vbias vbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XC7 vbias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC8 outp sa0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XC9 outn sb0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XM11 sa0 b0 sb0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM12 bb0 b0 vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM13 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR6 bb0 sa0 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XR7 bb0 sb0 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XC10 outp sa1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=2 m=2
XC11 outn sb1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=2 m=2
XM14 sa1 b1 sb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XM15 bb1 b1 vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM16 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR8 bb1 sa1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XR9 bb1 sb1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XC12 outp sa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=4 m=4
XC13 outn sb2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=4 m=4
XM17 sa2 b2 sb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XM18 bb2 b2 vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM19 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR10 bb2 sa2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XR11 bb2 sb2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XC14 outp sa3 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=8 m=8
XC15 outn sb3 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=8 m=8
XM20 sa3 b3 sb3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XM21 bb3 b3 vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM22 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR12 bb3 sa3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XR13 bb3 sb3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
Cw1 outp vss 20f m=1
Cw2 outn vss 20f m=1
Cw3 tail vss 10f m=1
Cw4 vgp vss 5f m=1
Cw5 vgn vss 5f m=1
Cw6 tgate vss 5f m=1
Cw7 vbias vss 5f m=1
.ends
