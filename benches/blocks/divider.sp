divider chain from the tank to the 80 MHz feedback clock
.include ../../build/corner/tt.spice
.include ../../build/xschem/tankbuf.spice
.include ../../build/xschem/div2.spice
.include ../../build/xschem/div8.spice
.include ../../build/xschem/clkbuf.spice

* tank at its nominal swing, 265 Ohm differential
.param fin=2.56e9 swing=0.5
vtank_p tank_p 0 sin(0.75 {swing} {fin} 0 0 0)
vtank_n tank_n 0 sin(0.75 {swing} {fin} 0 0 180)
rtank_p tank_p inp 132
rtank_n tank_n inn 132

* one rail per block, so each current can be read
vsupply vreg 0 {vreg}
vtankbuf vreg vreg_tankbuf 0
vdiv2_first vreg vreg_div2_first 0
vdiv2_second vreg vreg_div2_second 0
vdiv8 vreg vreg_div8 0
vclkbuf vreg vreg_clkbuf 0

xtankbuf vreg_tankbuf 0 inp inn clk tankbuf
xdiv2_first vreg_div2_first 0 clk half div2
xdiv2_second vreg_div2_second 0 half quarter div2
xdiv8 vreg_div8 0 quarter half fb div8
xclkbuf vreg_clkbuf 0 half clk1g28 clkbuf
cclk1g28 clk1g28 0 150f
* lvlshift input
cfb fb 0 10f

* 80 MHz clkbuf on vdd, fed as from a level shifter
vdd vdd 0 {vdd}
vdd_clkbuf vdd vdd_clkbuf 0
vshift shift_source 0 pulse(0 {vdd} 1n 60p 60p {0.5/fref-60p} {1/fref})
rshift shift_source shifted 1k
xclkbuf80 vdd_clkbuf 0 shifted clk80m clkbuf
cclk80m clk80m 0 150f

.control
set num_threads=1

* figures at 2.56 GHz over two output periods
let step = 1/(50*2.56e9)
tran $&step 32n 0 $&step
let mid = mean(v(vreg))/2
set mid = $&mid
meas tran fb_first when v(fb)=$mid rise=1 td=3n
meas tran fb_second when v(fb)=$mid rise=2 td=3n
let fout_mhz = 1e-6/(fb_second-fb_first)
echo fout_mhz = $&fout_mhz

meas tran i_tankbuf avg i(vtankbuf) from=fb_first to=fb_second
meas tran i_div2_first avg i(vdiv2_first) from=fb_first to=fb_second
meas tran i_div2_second avg i(vdiv2_second) from=fb_first to=fb_second
meas tran i_div8 avg i(vdiv8) from=fb_first to=fb_second
meas tran i_clkbuf avg i(vclkbuf) from=fb_first to=fb_second
meas tran i_clkbuf80 avg i(vdd_clkbuf) from=fb_first to=fb_second
let tankbuf_ua = 1e6*i_tankbuf
let div2_first_ua = 1e6*i_div2_first
let div2_second_ua = 1e6*i_div2_second
let div8_ua = 1e6*i_div8
let clkbuf_1g28_ua = 1e6*i_clkbuf
let clkbuf_80m_ua = 1e6*i_clkbuf80
echo tankbuf_ua = $&tankbuf_ua
echo div2_first_ua = $&div2_first_ua
echo div2_second_ua = $&div2_second_ua
echo div8_ua = $&div8_ua
echo clkbuf_1g28_ua = $&clkbuf_1g28_ua
echo clkbuf_80m_ua = $&clkbuf_80m_ua

* clkbuf output at 1.28 GHz
meas tran up_first when v(clk1g28)=$mid rise=10
meas tran down_next when v(clk1g28)=$mid fall=1 from=up_first
meas tran up_next when v(clk1g28)=$mid rise=11
let clkbuf_duty_pct = 100*(down_next-up_first)/(up_next-up_first)
echo clkbuf_duty_pct = $&clkbuf_duty_pct
let low = 0.4*$mid
let high = 1.6*$mid
meas tran rise_time trig v(clk1g28) val=$&low rise=10 targ v(clk1g28) val=$&high rise=10
meas tran fall_time trig v(clk1g28) val=$&high fall=10 targ v(clk1g28) val=$&low fall=10
let clkbuf_rise_ps = 1e12*rise_time
let clkbuf_fall_ps = 1e12*fall_time
echo clkbuf_rise_ps = $&clkbuf_rise_ps
echo clkbuf_fall_ps = $&clkbuf_fall_ps

* delay from the tank crossing to the fb edge, one stage at a time
meas tran at_quarter when v(quarter)=$mid rise=LAST to=fb_second
meas tran at_half when v(half)=$mid rise=LAST to=at_quarter
meas tran at_clk when v(clk)=$mid rise=LAST to=at_half
let tank = v(inp)-v(inn)
meas tran at_tank when tank=0 fall=LAST to=at_clk
let delay_ps = 1e12*(fb_second-at_tank)
echo delay_ps = $&delay_ps
let tankbuf_delay_ps = 1e12*(at_clk-at_tank)
echo tankbuf_delay_ps = $&tankbuf_delay_ps
destroy all

* ratio and highest frequency by counting edges
set fmax = 0
set passing = 1
foreach f 2.3e9 2.56e9 3.0e9 3.3e9 3.6e9 4.0e9 4.4e9 4.8e9
  alterparam fin = $f
  reset
  let step = 1/(50*$f)
  let stop = 3n + 100/$f
  tran $&step $&stop 0 $&step
  let start = 0
  let end = 0
  meas tran start when v(fb)=$mid rise=1 td=3n
  meas tran end when v(fb)=$mid rise=3 td=3n
  set start = $&start
  set end = $&end

  * two output periods must hold exactly 64 input periods
  linearize v(clk) v(fb)
  let n = length(time)
  let inside = (time[1,n-1] ge $start) * (time[1,n-1] lt $end)
  let clk_up = ((v(clk)[1,n-1] gt $mid) - (v(clk)[0,n-2] gt $mid)) gt 0.5
  let fb_up = ((v(fb)[1,n-1] gt $mid) - (v(fb)[0,n-2] gt $mid)) gt 0.5
  let clk_edges = mean(inside * clk_up) * (n-1)
  let fb_edges = mean(inside * fb_up) * (n-1)
  let ok = (clk_edges eq 64) & (fb_edges eq 2) & ($end gt 0)
  let fout_mhz = 2e-6/($end - $start)
  echo fin $f: $&clk_edges input edges $&fb_edges output edges fout_mhz $&fout_mhz
  if ok & $passing
    set fmax = $f
  else
    set passing = 0
  end
  destroy all
end
let fmax_ghz = $fmax/1e9
echo fmax_ghz = $&fmax_ghz
.endc
.end
