Operating point fails at ff
===========================

At ff the whole core has no easy operating point. In the first runs of the current band search, the counts of
bands 8 and 12 converged only on source stepping, and the count of band 14 (held through the hold path)
failed gmin and source stepping and was still in ngspice's transient operating point after 11 minutes. The
same deck without any initial condition failed in the same way, and so did the idle deck of band 12, so the
presets, the kick and the hold path are not the cause. The detector of the earlier netlist did not help either.

More iterations for the operating point (``.option itl1=1000 itl6=500 gminsteps=50``) let the ff decks reach
a transient operating point, but one with the pump's down switch on: both gain counts of band 12 then read
vctrl near 17 mV instead of their presets, and the same options broke a count at tt. The options were taken out
again, and every preset count now fails when its mean vctrl lies more than 0.1 V from its preset.

The ff corner of the loop bench therefore fails in its band search until the core's operating point at ff is
found. This is not fixed yet.
