current_design pll_ctrl

# clocks
set ref_period 12.225
set fb_period 10.0
set io_share 0.2

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb_clk is 80 MHz in lock, but during the band search it follows the band under test. The highest band
# reaches about 2.9 GHz at the fast corner, so the fb counter is timed at 100 MHz.
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# ports
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay [expr {$ref_period * $io_share}] -clock ref_clk $register_inputs
set_output_delay [expr {$ref_period * $io_share}] -clock ref_clk [all_outputs]

# The 5 % margin is a derate, not a shorter period, which stays at the reference's shortest (12.225 ns at
# 81.8 MHz). Cell and net delays are stretched by 5 % on late paths and shrunk by 5 % on early paths.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The gray count crosses from fb_clk to ref_clk through a sampling flop and two synchroniser stages.
# Only the skew between its bits matters, so the crossing is bounded to one fb period without clock
# latency, and its hold check is dropped.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# rst_n and the two vctrl comparators are asynchronous. Each passes two synchroniser stages (rst_n only on
# its release, in each clock domain), so their wires are bounded to one reference period, and their hold
# and removal checks are dropped.
set asynchronous_inputs [get_ports {rst_n vctrl_low vctrl_high}]
set_max_delay -ignore_clock_latency $ref_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
