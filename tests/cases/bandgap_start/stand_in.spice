* stand-in bandgap: vbg rises in proportion to vdd up to vbg_target at 1.5 V, and the start-up
* device sees 0.7 V on its gate and 1 V on its drain, so it carries 4 uA
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b stand_in_nmos w=2u l=1u
.model stand_in_nmos nmos level=1 vto=0.5 kp=100u lambda=0
.ends

.subckt bandgap vdd vss en vbg
bvbg vbg vss v = {vbg_target} * min(1, max(0, v(vdd) / 1.5)) * (v(en) > 0.1 ? 1 : 0)
vst st vss 0.7
vpg pg vss 1.0
xm13 pg st vss vss sky130_fd_pr__nfet_01v8
.ends
