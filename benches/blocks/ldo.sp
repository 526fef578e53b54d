ldo with bandgap and bias at the typical corner
.include ../../build/corner/tt.spice
.include ../../build/xschem/bandgap.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/ldo.spice

vsup vdd 0 dc {vdd} ac 1
ven en_drive 0 dc {vdd} pwl(0 0 1u 0 1.1u {vdd})
ren en_drive en 1k
xbg vdd 0 en vbg bandgap
xbias vdd 0 en ib_vco ib_ldo ib_cp bias
xldo vdd 0 en vbg ib_ldo vreg ldo

* the other bias outputs into their stand-in diodes
xdvco ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 m=1
xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 m=1

* load: none during start-up, then 2 mA, a step to 10 mA and back with 100 ns edges
iload vreg 0 dc 10m pwl(0 0 15u 0 15.1u 2m 25u 2m 25.1u 10m 35u 10m 35.1u 2m)

.control
set num_threads=1

alter iload dc = 0
op
echo "vreg_0ma = $&v(vreg)"
alter iload dc = 6m
op
echo "vreg_6ma = $&v(vreg)"
alter iload dc = 12m
op
echo "vreg_12ma = $&v(vreg)"
echo "vbg = $&v(vbg)"
alter iload dc = 10m
op
let vdd_ma = -i(vsup)*1e3
let overhead_ma = -i(vsup)*1e3 - 10
echo "vreg_10ma = $&v(vreg)"
echo "vdd_current_10ma_load_ma = $&vdd_ma"
echo "vdd_current_overhead_ma = $&overhead_ma"

ac dec 20 10k 200meg
let rejection_db = -db(v(vreg))
meas ac rejection_1mhz_db find rejection_db at=1meg
meas ac rejection_5mhz_db find rejection_db at=5meg
meas ac rejection_10mhz_db find rejection_db at=10meg
meas ac rejection_20mhz_db find rejection_db at=20meg
meas ac rejection_min_db min rejection_db from=1meg to=20meg

tran 2n 45u
meas tran t_startup when v(vreg)=1.485 rise=1
meas tran vreg_2ma find v(vreg) at=24.9u
meas tran vreg_step_min min v(vreg) from=25u to=35u
meas tran vreg_10ma_tran find v(vreg) at=34.9u
meas tran vreg_release_max max v(vreg) from=35u to=45u
meas tran vreg_start_max max v(vreg) from=1u to=15u
let startup_us = (t_startup - 1.1e-6)*1e6
let undershoot_mv = (vreg_2ma - vreg_step_min)*1e3
let overshoot_mv = (vreg_release_max - vreg_10ma_tran)*1e3
echo "startup_from_en_us = $&startup_us"
echo "step_undershoot_mv = $&undershoot_mv"
echo "release_overshoot_mv = $&overshoot_mv"
let err = abs(v(vreg) - vreg_10ma_tran)
meas tran settle_late when err=3m fall=last from=25u to=35u
let settle_ns = (settle_late - 25e-6)*1e9
echo "step_settling_3mv_ns = $&settle_ns"
.endc
.end
