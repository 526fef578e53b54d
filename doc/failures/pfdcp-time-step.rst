Pump charge depends on the time step
====================================

The first draft of the pfdcp testbench ran its transients with a 20 ps time step limit. At tt, vctrl 0.85 V and
zero skew the net charge of one reference cycle read -1.64 fC, against -1.10, -1.155 and -1.162 fC with limits of
5, 2 and 1 ps. At 400 uA, 1 fC is 2.5 ps of static phase, so the coarse step alone moved the figure by about
1.2 ps. The up and dn pulses overlap for only 140 to 190 ps, and their edges carry the switch charge, which the
truncation error control does not resolve at 20 ps.

The testbench now limits the step to 5 ps, which stays within 0.06 fC (0.15 ps) of the 1 ps result, and takes
about 13 s of CPU for each trial transient.
