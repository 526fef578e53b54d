* iglcgen analog core above the leaf cells

* oscillator, its buffers and the 1.5 V dividers
.subckt pll_osc vreg vss vctrl band0 band1 band2 band3 ib_vco hold clk2g56_p clk2g56_n clk1g28 fb_reg
xvco vreg vss vctrl band0 band1 band2 band3 ib_vco hold tankp tankn vco
xoutbuf vreg vss tankp tankn clk2g56_p clk2g56_n outbuf
xtankbuf vreg vss tankp tankn clk_div tankbuf
xdiv2a vreg vss clk_div clk_half div2
xdiv2b vreg vss clk_half clk_quarter div2
xdiv8 vreg vss clk_quarter clk_half fb_reg div8
xclkbuf_1g28 vreg vss clk_half clk1g28 clkbuf
.ends pll_osc

.subckt iglcgen vdd vss ref_in band0 band1 band2 band3 icp0 icp1 hold ldo_en bias_en
+ clk2g56_p clk2g56_n clk1g28 clk80m ref_pfd fb_pfd vctrl vreg ref_ctrl fb_ctrl vctrl_low vctrl_high
xbandgap vdd vss bias_en vbg bandgap
xbias vdd vss bias_en ib_vco ib_ldo ib_cp bias
xldo vdd vss ldo_en vbg ib_ldo vreg ldo

* reference and feedback cross to 1.8 V through identical shifters, each loaded by the detector and one buffer
xrefrx vreg vss ref_in ref_reg refrx
xshift_ref vreg vdd vss ref_reg ref_pfd lvlshift
xshift_fb vreg vdd vss fb_reg fb_pfd lvlshift
xbuf_ref vdd vss ref_pfd ref_ctrl clkbuf
xbuf_fb vdd vss fb_pfd fb_ctrl clkbuf

xpfd vdd vss ref_pfd fb_pfd up upb dn dnb pfd
xcp vdd vss up upb dn dnb vbg ib_cp icp0 icp1 hold vcp cp
xlpf vss vcp vctrl lpf
xosc vreg vss vctrl band0 band1 band2 band3 ib_vco hold clk2g56_p clk2g56_n clk1g28 fb_reg pll_osc
xclkbuf_80m vdd vss fb_ctrl clk80m clkbuf

* drift tracking and lock gating watch vctrl through a gate-only window comparator
xwindow vdd vss vreg vctrl bias_en vctrl_low vctrl_high window
.ends iglcgen
