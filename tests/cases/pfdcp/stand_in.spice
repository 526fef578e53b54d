.subckt bandgap vdd vss en vbg
vbg vbg vss 0.75
.ends

.subckt bias vdd vss en ib_vco ib_ldo ib_cp
rcp ib_cp vss 10k
.ends

.subckt lvlshift vreg vdd vss in out
bout out vss v=v(in)*v(vdd)/v(vreg)
.ends

.subckt clkbuf vdd vss in out
bout out vss v=v(in)
.ends

* the pump's current follows upb and dnb, so this upb sets the main pump's charge in a cycle to
* gain x up_ua x (skew - zero_ps), while up and dn are 200 ps pulses from each clock's rising
* edge for the reset delay's edges
.subckt pfd vdd vss ref fb up upb dn dnb
tref ref vss ref_late vss z0=1k td=200p
rref ref_late vss 1k
tfb fb vss fb_late vss z0=1k td=200p
rfb fb_late vss 1k
bup up vss v=v(ref)*({vdd} - v(ref_late))/{vdd}
bdn dn vss v=v(fb)*({vdd} - v(fb_late))/{vdd}
bupb upb vss v={vdd*(1 - gain*(skew - zero_ps*1e-12)/period)}
vdnb dnb vss {vdd}
ryu yu vss 1meg
ryd yd vss 1meg
.ends

.subckt cp vdd vss up upb dn dnb vbg ib icp0 icp1 hold out
bout vss out i={up_ua*1e-6/vdd}*(v(vdd) - v(upb)) - {down_ua*1e-6/vdd}*(v(vdd) - v(dnb))
rout out vss 1g
.ends

.subckt lpf vss vcp vctrl
c1 vcp vss 200p
r3 vcp vctrl 1k
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c1 c0 c1 {2e-15*W*L*MF}
.ends
