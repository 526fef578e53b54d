bandgap start-up from a supply ramp, vbg error and start-up branch current

* supply and enable ramp together from zero
vvdd vdd 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 10u {vdd})

xbandgap vdd 0 en vbg bandgap

* two gate loads, the ldo and pump amplifiers
cload vbg 0 50f

.control
set num_threads=1
save v(vbg) v(xbandgap.st) @m.xbandgap.xm13.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u

* settled values over the last 2 us
meas tran vbg_v avg v(vbg) from=38u to=40u
meas tran start_up_node_v avg v(xbandgap.st) from=38u to=40u
meas tran start_up_current_a avg @m.xbandgap.xm13.msky130_fd_pr__nfet_01v8[id] from=38u to=40u
let vbg_error_pct = (vbg_v - 0.75) / 0.75 * 100
let start_up_current_na = start_up_current_a * 1e9
echo "vbg_error_pct = $&vbg_error_pct"
echo "start_up_current_na = $&start_up_current_na"

* a bandgap that never starts fails here as well as on its error
meas tran start_time when v(vbg)=0.7125 rise=1
let start_us = start_time * 1e6
echo "start_us = $&start_us"
.endc
.end
