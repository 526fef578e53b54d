Half-length first fb cycle at tt
================================

The whole CI run on commit aa6c1f8 ended the loop bench at tt with no lock cycle and a model difference of
1,329 %, although ss and ff locked. In its start deck the first fb edge came 0.73 ns after the start and the
second 6.4 ns later, half a reference period, before the regular 12.75 ns spacing set in. The bench placed the
reference 0.5 ns behind the first edge, so the second fb edge reached the detector 6.5 ns ahead of its reference
edge and the pump ran down for half a period.

Only div8's first retiming flop was started low. The other flops of the ripple counter kept whatever the
operating point gave them, and a flop whose clock sat high there held its master latch at the metastable point
of its keeper loop, which resolved at random after the start.

Every deck of the loop bench now pins each of div8's five flops at a count of zero: the output low and the
slave and master nodes behind it at VREG, found in the div8 netlist by their inverters and pass gates. The start
decks of the next runs gave the first fb edge at 10.2 ns at tt and 10.1 ns at ss, each followed by whole
reference periods, and the whole CI run on commit 966d2ce locked 73, 74 and 71 cycles at tt, ss and ff.
