outbuf swing and duty cycle driven by the tank
.include ../../build/corner/tt.spice
.include ../../build/xschem/vco.spice
.include ../../build/xschem/outbuf.spice
.include ../../build/xschem/tankbuf.spice
.include ../../build/xschem/div2.spice

.param code=8
.param b0v={1.8*(code-2*floor(code/2))} b1v={1.8*(floor(code/2)-2*floor(code/4))}
.param b2v={1.8*(floor(code/4)-2*floor(code/8))} b3v={1.8*floor(code/8)}

* supplies, separate for the oscillator and outbuf
vvco vreg_vco 0 {vreg}
vbuf vreg 0 {vreg}

* bias block stand-in and band code, tail gate filter bypassed
iib ib 0 50u
vhold hold 0 1.8
vctl vctrl 0 0.85
vb0 b0 0 {b0v}
vb1 b1 0 {b1v}
vb2 b2 0 {b2v}
vb3 b3 0 {b3v}

xvco vreg_vco 0 vctrl b0 b1 b2 b3 ib hold tankp tankn vco
xbuf vreg 0 tankp tankn clkp clkn outbuf
clp clkp 0 150f
cln clkn 0 150f

* the other loads on the tank
xtankbuf vreg 0 tankp tankn clk_div tankbuf
xdiv2 vreg 0 clk_div half div2

.ic v(tankp)=0.62 v(tankn)=0.58

.control
set num_threads=1
set codes = ( 0 8 15 )

* the tank swing is least at code 15 and largest at code 0; every figure is taken from 45 ns on
foreach code $codes
  alterparam code = $code
  reset
  tran 2p 60n 40n 5p
  let mid = mean(v(vreg))/2
  set mid = $&mid
  meas tran low_p min v(clkp) from=45n to=60n
  meas tran high_p max v(clkp) from=45n to=60n
  meas tran low_n min v(clkn) from=45n to=60n
  meas tran high_n max v(clkn) from=45n to=60n

  * duty over eight whole periods at VREG/2
  meas tran start_p when v(clkp)=$mid rise=2 td=45n
  meas tran stop_p when v(clkp)=$mid rise=10 td=45n
  meas tran start_n when v(clkn)=$mid rise=2 td=45n
  meas tran stop_n when v(clkn)=$mid rise=10 td=45n
  let above_p = v(clkp) gt $mid
  let above_n = v(clkn) gt $mid
  meas tran high_time_p integ above_p from=start_p to=stop_p
  meas tran high_time_n integ above_n from=start_n to=stop_n
  let duty_p = 100*high_time_p/(stop_p-start_p)
  let duty_n = 100*high_time_n/(stop_n-start_n)
  meas tran current avg i(vbuf) from=45n to=60n
  let current = -current
  echo "low_outp_v_code$code = $&low_p"
  echo "high_outp_v_code$code = $&high_p"
  echo "low_outn_v_code$code = $&low_n"
  echo "high_outn_v_code$code = $&high_n"
  echo "duty_outp_pct_code$code = $&duty_p"
  echo "duty_outn_pct_code$code = $&duty_n"
  echo "ivreg_outbuf_code$code = $&current"
  destroy all
end
.endc
.end
