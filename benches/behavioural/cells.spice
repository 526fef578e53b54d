* behavioural stand-ins for the leaf cells, same names and ports, for closing the loop block by block

.subckt bandgap vdd vss en vbg
evbg vbg vss vol='0.75*(v(en,vss) > 0.9)'
.ends bandgap

.subckt bias vdd vss en ib_vco ib_ldo ib_cp
gvco ib_vco vss cur='50u*(v(en,vss) > 0.9)'
gldo ib_ldo vss cur='10u*(v(en,vss) > 0.9)'
gcp ib_cp vss cur='20u*(v(en,vss) > 0.9)'
.ends bias

* the rail's current is drawn from vdd so the power figure stays whole
.subckt ldo vdd vss en vref ib vreg
ereg vreg_ideal vss vol='2*v(vref,vss)*(v(en,vss) > 0.9)'
vsense vreg_ideal vreg 0
fvdd vdd vss vsense 1
rib ib vdd 20k
.ends ldo

.subckt refrx vreg vss in out
bout out vss v='v(vreg,vss)*(1+tanh(30*(v(in,vss)-0.9)))/2'
.ends refrx

.subckt lvlshift vreg vdd vss in out
bout out vss v='v(vdd,vss)*(1+tanh(30*(v(in,vss)-v(vreg,vss)/2)))/2'
.ends lvlshift

.subckt pfd vdd vss ref fb up upb dn dnb
aref [ref fb] [ref_d fb_d] pfd_adc
aup one ref_d zero rst up_d upb_d pfd_dff
adn one fb_d zero rst dn_d dnb_d pfd_dff
aone one pfd_one
azero zero pfd_zero
arst [up_d dn_d] rst pfd_and
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_dff d_dff(clk_delay=1p set_delay=1p reset_delay=150p)
.model pfd_and d_and(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends pfd

.subckt cp vdd vss up upb dn dnb vbg ib icp0 icp1 hold vcp
* unit current vbg / 7.5 kOhm, scaled by the code: 2, 4, 6 or 8 units
gpump vss vcp cur='v(vbg,vss)/7.5k*2*(1+(v(icp0,vss) > 0.9)+2*(v(icp1,vss) > 0.9))*(v(up,vss)-v(dn,vss))/1.8*(v(hold,vss) < 0.9)'
rib ib vdd 20k
.ends cp

.subckt lpf vss vcp vctrl
r1 vcp zero 7.5k
c1 zero vss 100p
c2 vcp vss 0.3p
r3 vcp vctrl 2.5k
.ends lpf

* the varactors' 1.0 pF is held on vctrl here, as in the transistor vco
.subckt vco vreg vss vctrl b0 b1 b2 b3 ib hold outp outn
.param fband0=2.80e9 bandstep=0.0115 kvco=100e6
bcode code vss v='(v(b0,vss) > 0.9)+2*(v(b1,vss) > 0.9)+4*(v(b2,vss) > 0.9)+8*(v(b3,vss) > 0.9)'
bfreq freq vss v='fband0*pow(1-bandstep, v(code,vss))/1e9+kvco*(v(vctrl,vss)-0.85)/1e9'
aosc freq sine_p vco_sine
.model vco_sine sine(cntl_array=[0 10] freq_array=[0 10e9] out_low=-0.5 out_high=0.5)
bp outp_src vss v='0.75+v(sine_p,vss)'
bn outn_src vss v='0.75-v(sine_p,vss)'
rp outp_src outp 10
rn outn_src outn 10
cvar vctrl vss 1.0p
rib ib vreg 20k
.ends vco

.subckt tankbuf vreg vss inp inn out
bout out vss v='v(vreg,vss)*(1+tanh(20*v(inp,inn)))/2'
.ends tankbuf

.subckt outbuf vreg vss inp inn outp outn
bp outp vss v='v(vreg,vss)*(1+tanh(20*v(inp,inn)))/2'
bn outn vss v='v(vreg,vss)*(1-tanh(20*v(inp,inn)))/2'
.ends outbuf

.subckt div2 vreg vss clk out
aclk [clk] [clk_d] div_adc
adiv clk_d out_d div_by2
aout [out_d] [out] div_dac
.model div_adc adc_bridge(in_low=0.75 in_high=0.75 rise_delay=1p fall_delay=1p)
.model div_by2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high=1.5 t_rise=20p t_fall=20p)
.ends div2

.subckt div8 vreg vss clk clk_retime out
aclk [clk] [clk_d] div_adc
adiv clk_d out_d div_by8
aout [out_d] [out] div_dac
.model div_adc adc_bridge(in_low=0.75 in_high=0.75 rise_delay=1p fall_delay=1p)
.model div_by8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high=1.5 t_rise=50p t_fall=50p)
.ends div8

.subckt clkbuf vsup vss in out
bout out vss v='v(vsup,vss)*(1+tanh(30*(v(in,vss)-v(vsup,vss)/2)))/2'
.ends clkbuf
