Retiming margin taken from different data edges
===============================================

The first margin search of paths.py moved div8's 640 MHz clock against its 1.28 GHz clock and compared the
time of the first fb edge after 1.5 ns with the nominal run's. It gave a setup margin of 98 ps at tt. A sweep
of the skew showed that the fb edge jumped by 3.1 ns, a whole number of 640 MHz cycles, rather than by a
1.28 GHz cycle: the divider started from its operating point, and the skew decided which counter state reached
the retiming flops first, so the runs compared two different data edges.

The search now starts f3 low and f4 high, so the first 640 MHz edge launches one falling data edge into the
last flop, and each run is judged by the 1.28 GHz edge that captured it and the fb edge's delay after that
edge.
