Ripple adders left 0.2 ns of setup slack at the slow corner
===========================================================

The first run of flow/run.sh (build/run/flow_try) routed cleanly, and its final layout, timed in a separate
OpenSTA session, met setup at the slow corner by only 0.20 ns after the flow's own repair. The longest path
runs from fb_count through the window count subtraction and the distance comparisons into the band register.
The stock sky130hd settings map every adder onto a chain of sky130_fd_sc_hd__fa_2 cells, and the chain took
about 6 ns at ss_100C_1v60. ABC was given no delay target either, because the flow takes it from
ABC_CLOCK_PERIOD_IN_PS and not from the SDC. flow/config.mk now clears ADDER_MAP_FILE, so Yosys builds
lookahead adders, and sets a 5 ns target for ABC, which maps with the typical library. The next run
(build/run/flow_try2) met setup at the slow corner by 1.99 ns, with 934 cells instead of 734.

The first run itself stopped in its final report with STA-0562. The installed OpenSTA has no -corner option
on report_worst_slack, because its corners are scenes, so flow/corners.tcl reports each corner through
report_checks -scenes.
