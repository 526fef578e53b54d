vco and outbuf at one corner
.include ../../build/corner/tt.spice
.include ../../build/xschem/vco.spice
.include ../../build/xschem/outbuf.spice

.param code=8 vc=0.85 vsup={vreg} ramp=0 vstep=0
.param b0v={1.8*(code-2*floor(code/2))} b1v={1.8*(floor(code/2)-2*floor(code/4))}
.param b2v={1.8*(floor(code/4)-2*floor(code/8))} b3v={1.8*floor(code/8)}

* supplies, separate for vco and outbuf
Vvco vreg_vco 0 pwl(0 {vsup} 100n {vsup} 101n {vsup+vstep})
Vbuf vreg_buf 0 {vsup}

* bias block stand-in, tail gate filter bypassed as in the band search
Iib ib 0 50u
Vhold hold 0 1.8

* loop filter output stage: R3 and the filter's own capacitor
Vctl ctl_src 0 pwl(0 {vc} 60n {vc} 80n {vc+ramp})
Rctl ctl_src ctl_node 2.5k
Cctl ctl_node 0 0.3p
Vmeas ctl_node vctrl 0

* band code from logic through 1 kohm
Vb0 b0_src 0 {b0v}
Vb1 b1_src 0 {b1v}
Vb2 b2_src 0 {b2v}
Vb3 b3_src 0 {b3v}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k

Xvco vreg_vco 0 vctrl b0 b1 b2 b3 ib hold tankp tankn vco
Xbuf vreg_buf 0 tankp tankn clkp clkn outbuf

* tankbuf and its dummy
Ctbp tankp 0 30f
Ctbn tankn 0 30f

* output loads
Clp clkp 0 150f
Cln clkn 0 150f

* unequal start so the tank is kicked. Keep the step small: the coil carries
* the step over 2.2 Ohm at the operating point, and a 0.4 V step throws the
* tank several volts beyond the rails and stalls the outbuf solution.
.ic v(tankp)=0.62 v(tankn)=0.58

.control
set num_threads=1
set codes = ( 0 7 8 15 )
set windows = ( 400 850 1300 )

* the varactor gates settle through 5 kohm and the bank nodes through 20 kohm, so
* every figure is taken after 60 ns
foreach code $codes
  foreach mv $windows
    let vcv = $mv/1000
    alterparam code = $code
    alterparam vc = $&vcv
    reset
    tran 5p 80n
    let vd = v(tankp)-v(tankn)
    meas tran ta when vd=0 rise=1 td=60n
    meas tran tb when vd=0 rise=41 td=60n
    let freq = 40/(tb-ta)
    echo "freq_code{$code}_vctrl{$mv}mv = $&freq"
    if $code = 8
      if $mv = 850
        meas tran vmax max vd from=60n to=80n
        meas tran vmin min vd from=60n to=80n
        let amplitude = (vmax-vmin)/2
        meas tran ivco avg i(vvco) from=60n to=80n
        meas tran ibuf avg i(vbuf) from=60n to=80n
        meas tran ictl avg i(vmeas) from=65n to=80n
        let ivco = -ivco
        let ibuf = -ibuf
        set flat_amp = $&ictl
        meas tran pr1 when v(clkp)=0.75 rise=1 td=60n
        meas tran pr2 when v(clkp)=0.75 rise=2 td=60n
        meas tran pf1 when v(clkp)=0.75 fall=1 td=pr1
        meas tran nr1 when v(clkn)=0.75 rise=1 td=60n
        meas tran nr2 when v(clkn)=0.75 rise=2 td=60n
        meas tran nf1 when v(clkn)=0.75 fall=1 td=nr1
        let dutyp = 100*(pf1-pr1)/(pr2-pr1)
        let dutyn = 100*(nf1-nr1)/(nr2-nr1)
        echo "amplitude_diff_peak = $&amplitude"
        echo "ivreg_vco = $&ivco"
        echo "ivreg_outbuf = $&ibuf"
        echo "duty_outp_pct = $&dutyp"
        echo "duty_outn_pct = $&dutyn"
      end
    end
  end
end

* pushing at code 8 and 0.85 V: a 50 mV step on the vco's VREG within one run, counted over 40 cycles
* before it and 40 cycles from 10 ns after it. Two runs can settle 0.02 % apart at equal supplies, as
* much as 5 MHz/V across 0.1 V.
alterparam code = 8
alterparam vc = 0.85
alterparam vstep = 0.05
reset
tran 5p 130n
let vd = v(tankp)-v(tankn)
meas tran ta when vd=0 rise=1 td=60n
meas tran tb when vd=0 rise=41 td=60n
meas tran tc when vd=0 rise=1 td=110n
meas tran te when vd=0 rise=41 td=110n
let pushing = (40/(te-tc)-40/(tb-ta))/0.05
echo "pushing_hz_per_v = $&pushing"
alterparam vstep = 0

* control-node capacitance from a 0.1 V ramp over 20 ns
alterparam vsup = 1.5
alterparam ramp = 0.1
reset
tran 5p 80n
meas tran ictl avg i(vmeas) from=65n to=80n
let cctl = (ictl-$flat_amp)/(0.1/20e-9)
echo "c_vctrl = $&cctl"
.endc
.end
