.subckt pll_osc vreg vss vctrl hold fb_reg
xvco vreg vss vctrl hold tankp tankn vco
.ends pll_osc
.subckt iglcgen vdd vss ref_in hold
+ vctrl vreg
xcp vdd vss up upb dn dnb vbg ib_cp icp0 icp1 hold vcp cp
xlpf vss vcp vctrl lpf
xosc vreg vss vctrl hold fb_reg pll_osc
rleak vctrl vss 1e9
.ends iglcgen
