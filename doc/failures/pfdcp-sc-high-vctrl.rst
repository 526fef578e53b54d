Static phase at sc and high vctrl
=================================

At sc (ss, 1.71 V, -40 C, low passives) the pfdcp testbench found no zero of the pump charge at vctrl 1.25 V and
read -25.2 ps at 0.85 V and -5.9 ps at 0.45 V (``signoff sim signoff/iglcgen.toml pfdcp --corner sc``, schematic).
vctrl averaged 1.280 V over the measured third cycle against 1.25 V, 0.880 V against 0.85 V and 0.463 V against
0.45 V, while it stayed within 1 mV of the preset at tt, ss and fh. At 1.25 V the net charge of that cycle was
44 fC at zero skew and 37 fC at -100 ps, a slope of 73 uA against the pump's 440 uA, so the search stopped as
broken.

The cause was the start of the testbench, not the pump. The detector's nodes yu and yd are dynamic, and in the
operating point that starts the transient they sit where leakage puts them. At tt and ss that is about 1.49 V and
the detector starts idle. At -40 C it is 0.71 V, which leaves the reset node at 0.71 V and both up and dn high. The
pump then starts with both switches on, its replica node at 0.32 V instead of vctrl and the sink's bias at 0.23 V
instead of 0.82 V. The replica node's 20 pF recovers over tens of nanoseconds, longer than the three cycles of a
trial, so in the measured cycle the sink was still weak and the charge hardly followed the skew.

The testbench now sets yu and yd to VDD by initial condition, the state that a reset leaves. The operating point is
then the idle pump at every corner, and the cells are unchanged. At sc the deck reads -3.66 ps at 0.45 V, -1.27 ps
at 0.85 V and 7.91 ps at 1.25 V, vctrl stays within 1.5 mV of its preset in the measured cycle, and the charge's
slope against skew is 0.87 to 1.03 times the up current. At tt, ss and the mismatch sample the static phase moved
by under 0.04 ps, since their operating point was already idle. These figures are from the deck run on the
schematic netlists with the signoff headers and vctrl parameter (corner and vctrl as given).

Attempts
--------

1. Replica tails taken from ib and then from vbp. Both gave the same failure, because the pump was not the cause.
2. Transmission gates in place of the single hold switches in the pump's output and replica paths, tried on the
   netlist at tt and 0.45 V only. At low vctrl the PMOS hold switch of the up path is barely on, so the node
   between the up switch and that hold switch stays near 0.7 V after each up pulse and leaks into the filter for
   about 10 ns (3 uA falling to 0.3 uA). That is why the charge of a cycle still drifts by 0.25 fC from the
   second cycle to the third at tt and 0.45 V. The gates moved the zero at tt and 0.45 V from -8.5 ps to about
   +25 ps and still left the drift at 0.17 fC, so they were not kept.
3. Initial condition on the detector's dynamic nodes in the testbench, as above. Kept.
