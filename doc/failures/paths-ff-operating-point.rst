Detector path deck without an operating point at ff
===================================================

The detector path deck of paths.py first set the tank buffer's output low by initial condition, as the loop
bench does for the whole core. At ff the operating point then failed in gmin and source stepping, and the
transient operating point ran for more than three minutes before the run was stopped. Without that initial
condition the schematic deck found its operating point, but once the drawn tankbuf and first div2 were
simulated from their extracted netlists it failed again at ff in the same way.

The path decks now start without an operating point (uic), from 0 V on every node that no source or initial
condition sets. A run at ff started that way gave the same fb edge, modulo the tank period, as a run from the
operating point found by source stepping (51.11 against 51.10 ps from the second edge on), and the bench times
no edge before 6.5 ns. The margin decks of div8 alone keep their operating point.
