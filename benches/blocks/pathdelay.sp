reference and feedback path delays against the 1.5 V rail
.include ../../build/corner/tt.spice
.include ../../build/xschem/refrx.spice
.include ../../build/xschem/lvlshift.spice
.include ../../build/xschem/pfd.spice
.include ../../build/xschem/tankbuf.spice
.include ../../build/xschem/div2.spice
.include ../../build/xschem/div8.spice
.include ../../build/xschem/clkbuf.spice

.param rail={vreg}
vsupply vreg 0 {rail}
vdd vdd 0 {vdd}

* reference path: 50 ohm source, 200 ps edges
vref_src ref_src 0 pulse(0 {vdd} 2n 200p 200p {0.5/fref-200p} {1/fref})
rref_src ref_src ref_in 50
xrefrx vreg 0 ref_in ref_reg refrx
xshift_ref vreg vdd 0 ref_reg ref_pfd lvlshift

* feedback path from a 0.5 V tank swing, 265 ohm differential
vtank_p tank_p 0 sin(0.75 0.5 2.56e9 0 0 0)
vtank_n tank_n 0 sin(0.75 0.5 2.56e9 0 0 180)
rtank_p tank_p inp 132
rtank_n tank_n inn 132
xtankbuf vreg 0 inp inn clk tankbuf
xdiv2_first vreg 0 clk half div2
xdiv2_second vreg 0 half quarter div2
xdiv8 vreg 0 quarter half fb_reg div8
xclkbuf vreg 0 half clk1g28 clkbuf
cclk1g28 clk1g28 0 150f
xshift_fb vreg vdd 0 fb_reg fb_pfd lvlshift

* each shifter drives the detector and one buffer; the 80 MHz buffer hangs behind the fb one
xpfd vdd 0 ref_pfd fb_pfd up upb dn dnb pfd
xbuf_ref vdd 0 ref_pfd ref_ctrl clkbuf
xbuf_fb vdd 0 fb_pfd fb_ctrl clkbuf
xclkbuf_80m vdd 0 fb_ctrl clk80m clkbuf
cload_80m clk80m 0 150f

.control
set num_threads=1
let step = 1/(50*2.56e9)
let ref_low = 0
let ref_high = 0
let fb_low = 0
let fb_high = 0
foreach dv -0.05 0.05
  alterparam rail = {vreg}+$dv
  reset
  tran $&step 30n 0 $&step
  * the fb edge is taken from the tank crossing that clocks it
  meas tran t_fb when v(fb_pfd)=0.9 rise=1 td=14n
  meas tran t_ref_in when v(ref_in)=0.9 rise=2
  meas tran t_ref when v(ref_pfd)=0.9 rise=2
  let fb_delay = t_fb
  let ref_delay = t_ref-t_ref_in
  if $dv lt 0
    let ref_low = ref_delay
    let fb_low = fb_delay
  else
    let ref_high = ref_delay
    let fb_high = fb_delay
  end
end
let ref_ps_per_v = 1e12*(ref_high-ref_low)/0.1
* the tank source is the same in both runs, so the fb edges differ by the delay change and whole tank periods
let period = 1/2.56e9
let shift = fb_high-fb_low+period/2
let shift = shift-floor(shift/period)*period-period/2
let fb_ps_per_v = 1e12*shift/0.1
let difference_ps_per_v = fb_ps_per_v-ref_ps_per_v
echo ref_ps_per_v = $&ref_ps_per_v
echo fb_ps_per_v = $&fb_ps_per_v
echo difference_ps_per_v = $&difference_ps_per_v
.endc
.end
