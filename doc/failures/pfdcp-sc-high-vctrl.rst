Static phase at sc and high vctrl
=================================

At sc (ss, 1.71 V, -40 C, low passives) the pfdcp deck finds no zero of the pump charge at vctrl 1.25 V, and at
0.85 V it reads -25.0 ps, near the specification's 30 ps. Both appear with the replica tails taken from ib and from
vbp, so the replica change did not cause it. At 0.45 V it reads -5.8 ps.

In both runs the filter's control node does not stay at its preset. vctrl averages 1.280 V over the measured third
cycle against 1.25 V, 0.880 V against 0.85 V and 0.463 V against 0.45 V, while it stays within 1 mV of the preset
at tt, ss and fh. At 1.25 V the net charge of that cycle is 44 fC at zero skew and 37 fC at -100 ps, a slope of 73
uA against the pump's 440 uA, so the deck's search stops as broken. A longer dn pulse barely moves the charge
there, which points at the down side of the pump or at a start of the deck that has not settled by the third cycle
at -40 C. Neither was separated.

This is not fixed yet. The pump's mismatch at the same points is -0.6 % and -1.6 %, so the pump's steady currents
are not the cause.
