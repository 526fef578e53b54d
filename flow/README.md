# pll_ctrl place and route

pll_ctrl is placed and routed by the stock OpenROAD flow scripts on the sky130hd platform, with the cells of
sky130_fd_sc_hd. `make flow` runs `flow/run.sh` through the flow bench, which builds the design in build/flow
(under signoff, in the bench's run folder) and reads the router's DRC report and the final timing at each
corner. The flow reads rtl/pll_ctrl.sv itself through its slang front end (`SYNTH_HDL_FRONTEND = slang`), so
the netlist is not the one that synth/pll_ctrl.tcl writes. That script stays the project's check for latches
and logic loops.

## Constraints

| Clock | Port | Period | Reason |
|---|---|---|---|
| ref_clk | ref_clk | 12.225 ns | the reference at its highest frequency, 81.8 MHz |
| fb_clk | fb_clk | 10.0 ns | 80 MHz in lock, up to about 90 MHz while the highest band is counted |

The 5 % margin is applied as a timing derate of 1.05 on late paths and 0.95 on early paths, on cell and net
delays alike, and the periods are not shortened. The register inputs (reg_we, reg_addr, reg_wdata) arrive
20 % of the reference period after its rising edge, and every output is given 20 % of the period before the
next one. Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs carry 10 fF.

The Gray count crosses from fb_clk to ref_clk and is bounded by `set_max_delay -ignore_clock_latency` to one
fb_clk period, with no hold check. rst_n, vctrl_low and vctrl_high are asynchronous and are bounded to one
reference period in the same way. OpenSTA's check_setup therefore lists these three inputs as lacking an input
delay, and the first synchroniser stages of the two comparators as unconstrained, although the bound times
them.

## Corners

| Corner | Liberty | Use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup repair and slack |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold repair and slack |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | synthesis only |

The PDK has no 125 C library for these cells. The slow library is taken at 100 C and 1.60 V, below the
1.71 V of the project's slow corner. The final timing uses one extraction, from the platform's OpenRCX rules.
Repair aims at 0.1 ns of setup and hold slack.

The longest path at the slow corner runs from the fb count through the slip check and the loss-of-lock decision
into the state register's timer. The platform's full-adder map is switched off, so Yosys builds lookahead adders
for the count subtraction, and ABC is given a 5 ns target with the typical library, about what 12.225 ns is at
the slow corner.

## Results

| Figure | Value | Limit |
|---|---|---|
| violations | 0 | at most 0 |
| setup_slack_slow_ns | 0.927 | at least 0 |
| hold_slack_slow_ns | 0.313 | at least 0 |
| setup_slack_fast_ns | 5.765 | at least 0 |
| hold_slack_fast_ns | 0.132 | at least 0 |

These come from `python3 benches/flow.py` run on the RTL with drift tracking (run folder `build/run/logic2_flow`),
on the flow's own routed and extracted layout, with 941 cells after synthesis. The run took under five minutes on
two cores. CI reruns it as the bench flow.

## Limitations

The flow's `make lvs` fails as installed, so the flow's layout is not compared with its netlist here. LVS of the
project's drawn cells runs through Magic and Netgen. The slack figures are the flow's own, from OpenSTA on the
flow's extraction, not from signoff's timing check.
