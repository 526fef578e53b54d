Varactor capacitance fills the third pole on its own
====================================================

The filter was drawn with 0.3 pF of MIM at vctrl, on the plan's estimate of 0.6 pF for the varactors'
control node. The oscillator testbench then measured 1.01 pF on that node at the typical corner, so C3 would
have been 1.3 pF, above the 1.1 pF to which the phase margin was checked. The MIM at vctrl was removed and C3
is now the varactors alone (1.0 pF with the wire load). The varactor junction capacitance, which does no tuning,
is the place to win back room for a real C3.
