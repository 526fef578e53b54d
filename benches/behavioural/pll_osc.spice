* behavioural oscillator and dividers, the fallback for a corner whose all-transistor loop is too slow:
* fb at the oscillator's frequency over 32, with each band's frequency and gain fitted at the corner
.subckt pll_osc vreg vss vctrl band0 band1 band2 band3 ib_vco hold clk2g56_p clk2g56_n clk1g28 fb_reg
+ fband=2.56e9 kvco=100e6 vfit=0.85
aosc vctrl fb_d osc_fb
.model osc_fb d_osc(cntl_array=[-10 10] freq_array=['(fband+kvco*(-10-vfit))/32' '(fband+kvco*(10-vfit))/32']
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aout [fb_d] [fb_reg] osc_dac
.model osc_dac dac_bridge(out_low=0 out_high=1.5 t_rise=50p t_fall=50p)
rload_vco ib_vco vreg 20k
rhold_p clk2g56_p vss 1meg
rhold_n clk2g56_n vss 1meg
rhold_1g28 clk1g28 vss 1meg
.ends pll_osc
