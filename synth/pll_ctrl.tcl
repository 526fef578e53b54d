set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth

# power-gating, probe and clock-tree cells stay out of the logic
set dont_use {}
foreach cell {*__lpflow_* *__probe* *__clk* *__dlygate* *__dlymetal*} {
    lappend dont_use -dont_use $cell
}

yosys read_liberty -lib $liberty
yosys read_slang rtl/pll_ctrl.sv
yosys hierarchy -check -top pll_ctrl
yosys proc

# read_slang makes an incomplete always_comb a logic loop rather than a latch, which only check reports
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr
yosys check -assert

yosys synth -top pll_ctrl -flatten
yosys select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_*
yosys check -assert

yosys dfflibmap {*}$dont_use -liberty $liberty
yosys abc {*}$dont_use -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert

# every sky130 latch, the clock gates included
yosys select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp* t:sky130_fd_sc_hd__sdlclkp*
yosys select -assert-none t:\$*

yosys tee -q -o $out/pll_ctrl_stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/pll_ctrl.v
