Cycle slips in a drift step with a long hold
============================================

The first drift step held the loop for 512 reference cycles with the new band, then returned to ACQUIRE. Lock was
low for 1,043 to 1,052 cycles in the logic bench's drift cases, and both cases saw two slips that the sequencer
ignored. The hold was meant to bring vctrl from the window's edge to near its hold value, so that the loop would
close near its new lock point. Under hold, vctrl settles within tens of nanoseconds only part of the way, about 60 %,
and the rest follows C1 through R and the hold path with a time constant of 142 cycles at ff and 274 at ss. The band
step and the hold's move of vctrl therefore cancel only roughly, and over 512 cycles of open loop the phase ran off
by the residual frequency error and the drift ramp until the detector slipped. With the hold changed to 512 cycles
in a copy of pll_ctrl and lock kept through the step, the same cases counted 17 and 19 slips.

The hold now lasts 16 cycles, which covers the fast modes, and the closed loop takes out the rest while TRACK waits
another 512 cycles with lock asserted and the slip detector armed. The logic bench on the model with the design
values (`signoff sim signoff/iglcgen.toml logic`) shows no slip in either drift case, lock high throughout, and a
largest phase error of 943 and 956 ps in the step, at most 0.076 of a reference period.
