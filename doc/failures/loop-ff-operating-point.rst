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

Two more tries were made outside the bench and taken out again. With ``.option gmin=1e-15`` beside KLU, every
count of the band search converged by source stepping at ff (bands 8, 12, 13 and 14 held at 0.893 V, band 12
chosen at 2.512 GHz), and the same count without KLU converged too, to the same 2.4679 GHz and 0.893 V. The idle
gain count of band 12 at 0.742 V then came out with the detector's up flag set (vctrl 1.89 V). Tying the pump's
switch inputs off in the idle decks mended that count, but the one at 0.842 V still read vctrl at 0.179 V, so the
operating point reached by source stepping does not keep the filter's preset there. The smaller gmin also broke
the loop run at tt (0 cycles, 1.18 ns off at 1.1 us, against 75 cycles with the default gmin), so neither change
was kept, and the ff corner still hangs in its first count's operating point.
