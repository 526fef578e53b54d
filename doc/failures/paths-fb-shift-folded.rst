fb slope folded by the tank period at sc
=======================================

The paths bench took the fb edge's shift between its runs with VREG 50 mV below and above the corner's value modulo
the tank period, because each run starts its dividers in its own state and lands its fb edge a whole number of
periods away. That holds only while the shift stays under half a period, which at sc (399.6 ps) is a slope of about
2000 ps/V. The fb path moved by about -2500 ps/V there, so the bench read +1498 ps/V and a difference of 4405 ps/V
against the reference path's -2908 ps/V (``python3 benches/paths.py --corner sc``, schematic with tankbuf and div2
extracted).

The shift is now summed over the two 50 mV steps through the run at the nominal rails, each step taken within half
a period, which holds up to about 4000 ps/V at sc. On the same runs the fb path reads -2499 ps/V and the difference
409 ps/V. On the final cells the old method still reads +1180 ps/V where the new one reads -2816 ps/V. The supply
bench takes its path terms from the same method, so its path runs now include the nominal point (five runs instead
of four).

A slip of f5 by one 1.28 GHz cycle moves the fb edge by two tank periods, and a slip of f4 by four, so neither
shows in this shift. The bench therefore also reports the ripple counter's least slack before f4 over its supply
points (``ripple_slack_ps``, ``paths-retiming-slip-sc.rst``).
