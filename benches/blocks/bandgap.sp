bandgap at the typical corner
.include ../../build/corner/tt.spice
.include ../../build/xschem/bandgap.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 10u {vdd})
ren en_drive en 1k
xbg vdd 0 en vbg bandgap

* two gate loads, the ldo and pump amplifiers
cload vbg 0 50f

.control
set num_threads=1

op
let supply_ua = -i(vsup)*1e6
echo "vbg_27c = $&v(vbg)"
echo "supply_ua = $&supply_ua"

dc temp -40 125 5
meas dc vbg_m40c find v(vbg) at=-40
meas dc vbg_125c find v(vbg) at=125
meas dc vbg_min min v(vbg)
meas dc vbg_max max v(vbg)
let spread_pct = (vbg_max - vbg_min)/0.75*100
echo "vbg_spread_pct = $&spread_pct"

alter vsup dc = 1.71
alter ven dc = 1.71
op
echo "vbg_1v71 = $&v(vbg)"
alter vsup dc = 1.89
alter ven dc = 1.89
op
echo "vbg_1v89 = $&v(vbg)"

* start-up from a supply ramp with en tied high
tran 20n 40u
meas tran vbg_startup find v(vbg) at=40u
meas tran t_startup when v(vbg)=0.7425 rise=1
let startup_us = t_startup*1e6
echo "startup_us = $&startup_us"
.endc
.end
