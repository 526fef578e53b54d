Behavioural oscillator that settled too slowly
==============================================

The first settling run at tt on the behavioural oscillator and dividers (XSPICE d_osc at the fb frequency behind
a dac_bridge, gain and band frequency fitted to the counts) took the 0.5 ns step down by only 30 to 35 ps a
cycle, crossed zero after 24 cycles, undershot to -91 ps and ended 1000 ns with 20 cycles in lock. The whole
transistor loop at tt is within 50 ps after about 15 cycles and holds 73 cycles in 1.1 us.

Most of the loop's correction in a cycle comes from the pump's pulse, which lifts vcp by Icp x R (2.9 V at tt)
for the length of the phase error, a few hundred picoseconds. The likely cause is that d_osc, whose output is
digital, did not carry that short lift into its phase as a tank does. The old stand-in also had no C3 on vctrl.

The behavioural oscillator now integrates its phase continuously. A behavioural current source charges a 1 nF
capacitor with the frequency less N fref, scaled by 1e-9, so that the node holds tank cycles and stays small,
and fb is a smooth square of that phase over 32 with edges of about 70 ps. It also loads vctrl with the C3 that
the loop bench fits in its own run, as the varactors do.

With it the settling run at tt takes the step down by 45 to 55 ps a cycle, as the transistor step run does in
its first cycles, but it still undershoots to -68 ps at cycle 35, where the transistor loop settles to -7 ps
without overshoot. At sc it undershoots to -148 ps against -35 ps on transistors at 0.5 us. The run is therefore
1,500 ns long, and at tt it holds 73 cycles within 50 ps. The remaining difference is not found.
