bias currents at the typical corner
.include ../../build/corner/tt.spice
.include ../../build/xschem/bias.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vrail vreg 0 dc {vreg} pwl(0 0 10u {vreg})
ven en_drive 0 dc {vdd} pwl(0 0 10u {vdd})
ren en_drive en 1k
xbias vdd 0 en ib_vco ib_ldo ib_cp bias

* stand-in loads, diode-connected pmos as in the vco, ldo and pump
vmvco vreg mvco 0
xdvco dvco dvco mvco mvco sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 m=1
vivco dvco ib_vco 0
vmldo vdd mldo 0
xdldo dldo dldo mldo mldo sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=1
vildo dldo ib_ldo 0
vmcp vdd mcp 0
xdcp dcp dcp mcp mcp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 m=1
vicp dcp ib_cp 0

.control
set num_threads=1

op
let ivco = i(vivco)*1e6
let ildo = i(vildo)*1e6
let icp = i(vicp)*1e6
let supply_ua = (-i(vsup) - i(vmldo) - i(vmcp))*1e6
echo "ib_vco_ua = $&ivco"
echo "ib_ldo_ua = $&ildo"
echo "ib_cp_ua = $&icp"
echo "vco_node_v = $&v(ib_vco)"
echo "ldo_node_v = $&v(ib_ldo)"
echo "cp_node_v = $&v(ib_cp)"
echo "supply_ua = $&supply_ua"

* current against the sink's drain voltage
dc vmvco 0.8 -0.6 -0.01
meas dc ib_vco_0v7 find i(vivco) when v(ib_vco)=0.7
meas dc ib_vco_1v0 find i(vivco) when v(ib_vco)=1.0

tran 20n 40u
meas tran ib_vco_startup_ua find i(vivco) at=40u
meas tran t_startup when i(vivco)=47.5e-6 cross=1
let startup_us = t_startup*1e6
echo "startup_us = $&startup_us"
.endc
.end
