div2 maximum input frequency with tankbuf from the tank swing
.include ../../build/corner/tt.spice
.include ../../build/xschem/tankbuf.spice
.include ../../build/xschem/div2.spice
.include ../../build/xschem/clkbuf.spice

* tank at its smallest swing, 265 Ohm differential
.param fin=2.56e9 swing=0.4
vsupply vreg 0 {vreg}
vtank_p tank_p 0 sin(0.75 {swing} {fin} 0 0 0)
vtank_n tank_n 0 sin(0.75 {swing} {fin} 0 0 180)
rtank_p tank_p inp 132
rtank_n tank_n inn 132

xtankbuf vreg 0 inp inn clk tankbuf
xdiv2 vreg 0 clk half div2

* next stages of the first div2
xnext vreg 0 half quarter div2
xclkbuf vreg 0 half clk1g28 clkbuf
cload clk1g28 0 150f

.control
set num_threads=1
set fmax = 0
set passing = 1
foreach f 2.0e9 2.3e9 2.56e9 3.0e9 3.3e9 3.6e9 4.0e9 4.4e9 4.8e9 5.2e9
  alterparam fin = $f
  reset
  let step = 1/(50*$f)
  let stop = 3n + 24/$f
  tran $&step $&stop 0 $&step

  * eight output periods once the bias has settled
  let mid = mean(v(vreg))/2
  set mid = $&mid
  let start = 0
  let end = 0
  meas tran start when v(half)=$mid rise=3
  meas tran end when v(half)=$mid rise=11
  meas tran swing_low min v(half) from=3n to=$&stop
  meas tran swing_high max v(half) from=3n to=$&stop
  meas tran clk_low min v(clk) from=3n to=$&stop
  meas tran clk_high max v(clk) from=3n to=$&stop
  let full = (swing_low lt 0.1*2*mid) & (swing_high gt 0.9*2*mid)
  set full = $&full
  set start = $&start
  set end = $&end

  * every output period must hold exactly two input periods
  linearize v(clk) v(half)
  let n = length(time)
  let inside = (time[1,n-1] ge $start) * (time[1,n-1] lt $end)
  let clk_up = ((v(clk)[1,n-1] gt $mid) - (v(clk)[0,n-2] gt $mid)) gt 0.5
  let half_up = ((v(half)[1,n-1] gt $mid) - (v(half)[0,n-2] gt $mid)) gt 0.5
  let clk_edges = mean(inside * clk_up) * (n-1)
  let half_edges = mean(inside * half_up) * (n-1)
  let ok = (clk_edges eq 16) & (half_edges eq 8) & $full & ($end gt $start)
  echo fin $f: $&clk_edges input edges $&half_edges output edges full swing $full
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
