reference path: refrx and lvlshift into the detector
.include ../../build/corner/tt.spice
.include ../../build/xschem/refrx.spice
.include ../../build/xschem/lvlshift.spice
.include ../../build/xschem/pfd.spice
.include ../../build/xschem/clkbuf.spice

* supplies, the detector and buffer on their own rail so that the path current is clean
vvreg vreg 0 {vreg}
vvdd vdd 0 {vdd}
vpfd vddpfd 0 {vdd}

* 80 MHz reference from 50 ohm with 200 ps edges
vsrc src 0 pulse(0 1.8 1n 200p 200p {0.5/fref-200p} {1/fref})
rsrc src ref_in 50

xrx vreg 0 ref_in rxout refrx
xls vreg vdd 0 rxout lsout lvlshift
xpfd vddpfd 0 lsout fbin up upb dn dnb pfd
xbuf vddpfd 0 lsout ref_ctrl clkbuf

* feedback input of the detector toggles in step, through 1 kohm
vfb fbsrc 0 pulse(0 1.8 1.6n 50p 50p {0.5/fref-50p} {1/fref})
rfb fbsrc fbin 1k

.control
set num_threads=1
tran 5p 40n
meas tran t_in_r when v(ref_in)=0.9 rise=2
meas tran t_out_r when v(lsout)=0.9 rise=2
meas tran t_in_f when v(ref_in)=0.9 fall=2
meas tran t_out_f when v(lsout)=0.9 fall=2
meas tran t_out_r2 when v(lsout)=0.9 rise=3
meas tran i_vreg avg i(vvreg) from=13.5n to=26n
meas tran i_vdd avg i(vvdd) from=13.5n to=26n
let delay_rise_ps = (t_out_r - t_in_r)*1e12
let delay_fall_ps = (t_out_f - t_in_f)*1e12
let duty_pct = 100*(t_out_f - t_out_r)/(t_out_r2 - t_out_r)
let vreg_ua = -i_vreg*1e6
let vdd_ua = -i_vdd*1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "vreg_current_ua = $&vreg_ua"
echo "vdd_current_ua = $&vdd_ua"

* delay change across the rail
alter vvreg dc=1.45
tran 5p 40n
meas tran t_in_lo when v(ref_in)=0.9 rise=2
meas tran t_out_lo when v(lsout)=0.9 rise=2
let delay_lo = t_out_lo - t_in_lo
set delay_lo = $&delay_lo
alter vvreg dc=1.55
tran 5p 40n
meas tran t_in_hi when v(ref_in)=0.9 rise=2
meas tran t_out_hi when v(lsout)=0.9 rise=2
let delay_vreg_ps = ($delay_lo - (t_out_hi - t_in_hi))*1e12
echo "delay_vreg_shift_ps = $&delay_vreg_ps"
.endc
.end
