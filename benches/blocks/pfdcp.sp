detector, pump and filter
.include ../../build/corner/tt.spice
.include ../../build/xschem/lvlshift.spice
.include ../../build/xschem/pfd.spice
.include ../../build/xschem/cp.spice
.include ../../build/xschem/lpf.spice

.param vctrl=0.85 skew=0
.param period={1/fref}

* supplies, bandgap voltage and the bias block's 20 ua sinks
vvdd vdd 0 {vdd}
vvreg vreg 0 {vreg}
vddpfd vddpfd 0 {vdd}
vddcp vddcp 0 {vdd}
vbg vbg 0 0.75
iib ib 0 20u
iib2 ib2 0 20u
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vhold hold 0 0

* reference and feedback at 1.5 v through 1 kohm with 50 ps edges, fb later by skew
vref refsrc 0 pulse(0 {vreg} 2n 50p 50p {period/2-50p} {period})
rref refsrc refin 1k
vfb fbsrc 0 pulse(0 {vreg} {2n+skew} 50p 50p {period/2-50p} {period})
rfb fbsrc fbin 1k
xlsr vreg vdd 0 refin ref lvlshift
xlsf vreg vdd 0 fbin fb lvlshift
cref ref 0 10f
cfb fb 0 10f

* detector, pump and filter, with the filter preset to vctrl through 100 megohm
xpfd vddpfd 0 ref fb up upb dn dnb pfd
xcp vddcp 0 up upb dn dnb vbg ib icp0 icp1 hold vcpm cp
vsense vcpm vcp 0
xlpf 0 vcp vctrl lpf
cvaractor vctrl 0 0.6p
vpreset preset 0 {vctrl}
rpreset preset vctrl 100meg

* pump alone at vcp = vctrl, two copies from a settled start: both switches, and up only.
* the down current is taken from the pair, because with the down switch alone the dump side
* is idle and the replica raises the sink current during the pulse
vup2 up2 0 pwl(0 0 4n 0 4.05n {vdd} 10n {vdd} 10.05n 0)
vupb2 upb2 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 10n 0 10.05n {vdd})
vdn2 dn2 0 pwl(0 0 4n 0 4.05n {vdd} 10n {vdd} 10.05n 0)
vdnb2 dnb2 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 10n 0 10.05n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
xcp2 vdd 0 up2 upb2 dn2 dnb2 vbg ib2 icp0 icp1 hold vcp2 cp
xcp3 vdd 0 up2 upb2 low high vbg ib3 icp0 icp1 hold vcp3 cp
iib3 ib3 0 20u
vcp3 vcp3 0 {vctrl}
vcp2 vcp2 0 {vctrl}

.control
set num_threads=1
set worst = 0

foreach level 0.45 0.85 1.25
  if $level = 0.45
    set tag = at0p45
  end
  if $level = 0.85
    set tag = at0p85
  end
  if $level = 1.25
    set tag = at1p25
  end

  * net charge of one settled cycle at two skews; the zero crossing is the static phase
  alterparam vctrl = $level
  alterparam skew = -20p
  reset
  tran 20p 53n
  meas tran qa integ i(vsense) from=39n to=51.5n
  meas tran qup integ i(vcp3) from=3.5n to=13n
  meas tran qboth integ i(vcp2) from=3.5n to=13n
  meas tran tur when v(up)=0.9 rise=4
  meas tran tuf when v(up)=0.9 fall=4
  meas tran tdr when v(dn)=0.9 rise=4
  meas tran tdf when v(dn)=0.9 fall=4
  meas tran icp_vdd avg i(vddcp) from=39n to=51.5n
  meas tran pfd_vdd avg i(vddpfd) from=39n to=51.5n
  let iup = qup/6.025n
  let idn = iup - qboth/6.025n
  let mismatch = 100*(iup - idn)/(0.5*(iup + idn))
  let reset_ps = (min(tuf, tdf) - max(tur, tdr))*1e12
  let iup_ua = iup*1e6
  let idn_ua = idn*1e6
  let cp_ua = -icp_vdd*1e6
  let pfd_ua = -pfd_vdd*1e6
  echo "iup_ua_$tag = $&iup_ua"
  echo "idn_ua_$tag = $&idn_ua"
  echo "mismatch_pct_$tag = $&mismatch"
  echo "reset_delay_ps_$tag = $&reset_ps"
  echo "cp_vdd_ua_$tag = $&cp_ua"
  echo "pfd_vdd_ua_$tag = $&pfd_ua"
  set qa = "$&qa"

  alterparam skew = 20p
  reset
  tran 20p 53n
  meas tran qb integ i(vsense) from=39n to=51.5n
  let static = (-20 + 40*$qa/($qa - qb))
  echo "static_phase_ps_$tag = $&static"
  if abs(static) > abs($worst)
    set worst = "$&static"
  end
end
echo "static_phase_ps = $worst"
.endc
.end
