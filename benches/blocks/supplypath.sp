supply coupling through the bandgap and the idle pump
.include ../../build/corner/tt.spice
.include ../../build/xschem/bandgap.spice
.include ../../build/xschem/cp.spice
.include ../../build/xschem/lpf.spice
.include ../../build/xschem/bias.spice
vdd vdd 0 dc 1.8 ac 1

xbg vdd 0 vdd vbg bandgap
xbias vdd 0 vdd ib_vco ib_ldo ib_cp bias
* the vco and ldo mirror nodes
vibvco ib_vco 0 0.75
vibldo ib_ldo 0 1.0

* pump idle, as between detector pulses
xcp vdd 0 up upb dn dnb vbg ib_cp icp0 icp1 hold vcp cp
vup up 0 0
vupb upb 0 1.8
vdn dn 0 0
vdnb dnb 0 1.8
vicp0 icp0 0 1.8
vicp1 icp1 0 0
vhold hold 0 0
xlpf 0 vcp vctrl lpf

* sets the dc level of the idle filter without loading it
rhold vcp vh 10meg
vh vh 0 0.85

.control
set num_threads=1
ac dec 20 1e5 1e8
meas ac bg_1mhz find vdb(vbg) at=1e6
meas ac bg_5mhz find vdb(vbg) at=5e6
meas ac bg_20mhz find vdb(vbg) at=20e6
meas ac vctrl_1mhz find vdb(vctrl) at=1e6
meas ac vctrl_20mhz find vdb(vctrl) at=20e6
echo vbg_from_vdd_1mhz_db = $&bg_1mhz
echo vbg_from_vdd_20mhz_db = $&bg_20mhz
echo vctrl_from_vdd_1mhz_db = $&vctrl_1mhz
echo vctrl_from_vdd_20mhz_db = $&vctrl_20mhz
.endc
.end
