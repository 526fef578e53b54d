Detector flag set at the loop's operating point
===============================================

The first all-transistor loop run (2.5 us at tt) ended with lock_cycles = 0. The feedback divider's output is
high at the operating point, and the dc solution left the detector's dn flag set. Every reference edge then
cleared that stale flag, and the next real feedback edge set dn for a whole reference period, so the pump pulled
vctrl from 0.85 V to below 0.1 V within 15 ns, the loop slipped a cycle and was still 145 ps off at the end.
The loop bench now starts the detector with both flags clear and its evaluate nodes low (an initial condition
on the pfd's internal nodes), so a clock that is already high cannot set a flag before its next rising edge.
