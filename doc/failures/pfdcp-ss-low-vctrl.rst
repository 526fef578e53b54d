Static phase at the slow corner and low vctrl
=============================================

The pfdcp testbench at ss and vctrl 0.45 V gives a static phase of -22.6 ps without mismatch, inside the 30 ps
limit of the specification but beyond the plan's 20 ps share for systematic error at any corner. Every other
corner and vctrl lies between -8.8 and 9.3 ps. Under mismatch the same point is worse: 20 fixed-seed samples at
ss and 0.45 V (a run outside the rows, which take their samples at tt) gave a mean of -23.1 ps, a sigma of
7.0 ps and a worst sample of -38.4 ps, so mean less three sigma reaches -44.2 ps.

The error is dynamic. The pump's steady mismatch there is 0.6 %, yet at the zero of the net charge the dn
pulse at the detector's output is 235 ps wide and the up pulse 184 ps (both read at VDD/2). For pulses of equal
width at the detector's output, the down side of detector and pump therefore moves about a fifth less charge than
the up side at this corner and voltage. The reset delay is 182 to 190 ps at ss, against 107 to 145 ps at ff and
tt, so the edges make up more of each pulse. At tt and 0.45 V the same asymmetry is 24 ps of width and -8.8 ps
of static phase.

This is not fixed yet. The rows are met, so no change was made to pfd or cp. Equal edge charge on the up and dn
sides at low vctrl, or a shorter reset delay at ss, would bring the point back within the plan's share.
