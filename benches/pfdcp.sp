detector and pump static phase, reset delay and pump mismatch at one vctrl

.param skew=0
.param pump_test=1
.param period={1/fref}
.param edge=80p
.param first=1n
.csparam period={1/fref}
.csparam first=1n
.csparam vdd_level={vdd}
.option rshunt=1e12

* tight tolerances let the step control resolve the switch charge at the pump's edges, so the
* step limit can be 20 ps. the charge then stays within 0.06 fC of a 1 ps run and smooth in the
* skew, where a 50 ps limit scattered it by 0.1 fC
.option reltol=1e-4 trtol=1

* supplies and static controls
vvdd vdd 0 {vdd}
vvreg vreg 0 {vreg}
ven en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vhold hold 0 0

* pump current and amplifier bias, as in the loop
xbandgap vdd 0 en vbg bandgap
xbias vdd 0 en vdd vdd ib_cp bias

* vreg clocks through 1 kohm, fb later than ref by skew, both low while the pump is tested
vref ref_source 0 pulse(0 {vreg*(1 - pump_test)} {first} {edge} {edge} {period/2-edge} {period})
rref ref_source ref_in 1k
vfb fb_source 0 pulse(0 {vreg*(1 - pump_test)} {first+skew} {edge} {edge} {period/2-edge} {period})
rfb fb_source fb_in 1k

* each shifter drives the detector and one equal buffer
xshift_ref vreg vdd 0 ref_in ref lvlshift
xshift_fb vreg vdd 0 fb_in fb lvlshift
xbuffer_ref vdd 0 ref ref_buffered clkbuf
xbuffer_fb vdd 0 fb fb_buffered clkbuf
cload_ref ref_buffered 0 150f
cload_fb fb_buffered 0 150f

* detector, pump and filter; c3 stands for the varactors' 1.0 pf control node. the detector
* reaches the pump through 1 mohm, and through 1 tohm while the pump is tested
xpfd vdd 0 ref fb up_pfd upb_pfd dn_pfd dnb_pfd pfd
rlink_up up_pfd up {1m + 1e12*pump_test}
rlink_upb upb_pfd upb {1m + 1e12*pump_test}
rlink_dn dn_pfd dn {1m + 1e12*pump_test}
rlink_dnb dnb_pfd dnb {1m + 1e12*pump_test}
xcp vdd 0 up upb dn dnb vbg ib_cp icp0 icp1 hold pump cp
vsense pump vcp 0
xlpf 0 vcp vctrl lpf
xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* pump test, a run of its own on the loop's pump before the trials, so that a mismatch sample
* reads the pump that sets its static phase. the switches are driven through 500 ohm and the
* output is held by 100 pf preset to vctrl. both switches on from 4 to 6 ns give up less down,
* read in the first 1.5 ns, because with both on the replica node carries no current and the
* amplifier then walks the sink off over a few ns. up alone from 20 to 23 ns gives up; down is
* never read alone, because then the idle up current fills the replica node and the amplifier
* raises the sink. the drive stays on the pump in the trials through 1 tohm, so that their time
* steps keep the breakpoints at its edges
vup_test up_test 0 pwl(0 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 20n 0 20.05n {vdd} 23n {vdd} 23.05n 0)
vupb_test upb_test 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 20n {vdd} 20.05n 0 23n 0 23.05n {vdd})
vdn_test dn_test 0 pwl(0 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0)
vdnb_test dnb_test 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd})
rup_test up_test up {500 + 1e12*(1 - pump_test)}
rupb_test upb_test upb {500 + 1e12*(1 - pump_test)}
rdn_test dn_test dn {500 + 1e12*(1 - pump_test)}
rdnb_test dnb_test dnb {500 + 1e12*(1 - pump_test)}
cheld vcp 0 {100p*pump_test}

.ic v(vcp)={vctrl} v(vctrl)={vctrl}

* the detector's dynamic nodes start high, as after a reset. left to the operating point they sit
* where leakage puts them, which at -40 c held both pump switches on and the replica node near 0.3 v
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}

.control
set num_threads=1
save v(vctrl) v(up) v(dn) vsense#branch

* pump currents, with the deck as loaded
tran 2p 22n 0 20p
meas tran pair_run avg i(vsense) from=4.5n to=5.5n
meas tran up_run avg i(vsense) from=21n to=22n
set run = $curplot
setplot const
let up_current = {$run}.up_run
let down_current = up_current - {$run}.pair_run
destroy all
alterparam pump_test = 0

* net charge of the third reference cycle at a trial skew. the first trial sits at zero skew
* and steps along the pump's up current, at least 5 ps, and each later trial steps along
* the secant through the last two trials. the secant's zero is taken once the product of its
* distances from those two trials is under 20 ps^2: the charge's curvature then puts it within
* 0.06 ps of the zero, and two trials usually do. trials less than 5 ps apart keep the slope
* they had, because their secant would read the charge's numerical noise as slope. a secant far
* from the up current means a broken run, and then no figure is printed
let window_start = first + 1.75*period
let window_stop = window_start + period
let stop = window_stop + 0.2n
set from = "$&window_start"
set to = "$&window_stop"
set stop = "$&stop"
let threshold = vdd_level/2
set threshold = "$&threshold"

let skew = 0
let skew_last = 0
let charge_last = 0
let trial = 0
let converged = 0
let broken = 0
while trial < 5
  if converged = 0 & broken = 0
    alterparam skew = $&skew
    reset
    tran 2p $stop 0 20p
    meas tran charge_run integ i(vsense) from=$from to=$to
    meas tran vctrl_run avg v(vctrl) from=$from to=$to
    meas tran up_rise_run when v(up)=$threshold rise=1 from=$from
    meas tran dn_rise_run when v(dn)=$threshold rise=1 from=$from
    meas tran up_fall_run when v(up)=$threshold fall=1 from=$from
    meas tran dn_fall_run when v(dn)=$threshold fall=1 from=$from

    * results move to the constants plot; each is cleared first, so a failed measure leaves none
    set run = $curplot
    setplot const
    unlet charge
    unlet vctrl_held
    unlet reset_delay
    let charge = {$run}.charge_run
    let vctrl_held = {$run}.vctrl_run
    let reset_delay = min({$run}.up_fall_run, {$run}.dn_fall_run) - max({$run}.up_rise_run, {$run}.dn_rise_run)
    destroy all

    if trial = 0
      unlet slope
      let slope = up_current
    end
    if trial > 0
      if abs(skew - skew_last) >= 5e-12
        let slope = (charge - charge_last)/(skew - skew_last)
        if slope < 0.5*up_current | slope > 1.5*up_current
          let broken = 1
        end
      end
    end
    unlet skew_next
    let skew_next = skew - charge/slope
    if trial = 0 & abs(skew_next - skew) < 5e-12
      if skew_next < skew
        let skew_next = skew - 5e-12
      else
        let skew_next = skew + 5e-12
      end
    end
    if trial > 0 & broken = 0
      if abs((skew_next - skew)*(skew_next - skew_last)) < 20e-24
        let converged = 1
      end
    end
    let skew_last = skew
    let charge_last = charge
    let skew = skew_next
  end
  let trial = trial + 1
end

* reset delay at the zero. it moves by 0.1 to 0.3 ps for each ps of skew, and a line through the
* last two trials missed it by up to 0.16 ps, so unless the last trial lies within 0.15 ps of the
* zero it is read in a short run there, whose second cycle matches the third within 0.01 ps
if converged = 1
  let static_phase = skew_next*1e12
  echo "static_phase_ps = $&static_phase"
end
if converged = 1 & abs(skew_next - skew_last) > 0.15e-12
  let delay_start = first + 0.75*period
  let delay_stop = first + period + 1n
  set delay_from = "$&delay_start"
  set delay_stop = "$&delay_stop"
  alterparam skew = $&skew_next
  reset
  tran 2p $delay_stop 0 20p
  meas tran up_rise_run when v(up)=$threshold rise=1 from=$delay_from
  meas tran dn_rise_run when v(dn)=$threshold rise=1 from=$delay_from
  meas tran up_fall_run when v(up)=$threshold fall=1 from=$delay_from
  meas tran dn_fall_run when v(dn)=$threshold fall=1 from=$delay_from
  set run = $curplot
  setplot const
  unlet reset_delay
  let reset_delay = min({$run}.up_fall_run, {$run}.dn_fall_run) - max({$run}.up_rise_run, {$run}.dn_rise_run)
  destroy all
end
if converged = 0
  echo "pfdcp: no zero of the pump charge found"
end
let reset_delay_ps = reset_delay*1e12
let pump_mismatch = 100*(up_current - down_current)/(0.5*(up_current + down_current))
let pump_up = up_current*1e6
let pump_down = down_current*1e6
echo "vctrl_v = $&vctrl_held"
echo "reset_delay_ps = $&reset_delay_ps"
echo "pump_mismatch_pct = $&pump_mismatch"
echo "pump_up_ua = $&pump_up"
echo "pump_down_ua = $&pump_down"
.endc
.end
