First fb edge ahead of the reference path
=========================================

After the fb edge was retimed by the first div2's output, the loop run at ss swung vctrl from 0.75 V to 0.14 V
in its first 14 ns and ended 619 ps off at 1.1 us, with no lock cycle. The retimed path gives its first edge
soon after the start: div8's first retiming flop (f4, output ``retimed``) came out of the operating point high,
and the last flop passed it at the first 1.28 GHz edge, 0.84 to 2.1 ns after the start depending on the deck.
The reference path now takes 1.14 ns at ss (refrx carries the matched delay), so the bench, which looked for an
fb edge at least 1.5 ns plus the reference delay after the start, placed the reference ahead of the second fb
edge. The detector saw the first fb edge alone and pumped down for a whole reference period.

Starting the reference behind the first fb edge instead (a -0.5 ns step) gave a clean start but a final error
of 53 ps and a model difference of 22.4 % at ss (a loop bench run at ss), because the step's overshoot adds
to the slow positive drift of the ss loop (``case_loop_static_phase_ss``).

The loop decks now start ``retimed`` low by initial condition, so the first fb edge comes a divide cycle after
the start (13.2 ns at ss, 5.5 ns at tt and 9.5 ns at ff in the start decks), and the reference leads it by
0.5 ns at every corner. The count decks keep the dividers' own start, since they only count edges. The bench
still starts the reference behind the first fb edge where the reference path cannot lead it, and fails where
it cannot come within 1 ns of it.

Pinning ``retimed`` alone left the other flops of div8 free, and the tt loop then started with a half-length
fb cycle. Every flop of div8 is now pinned (``loop-divider-pinned-start.rst``).

Regulator presets
-----------------

The same runs showed VREG at 1.33 to 1.70 V in the band counts at ss. The counts preset VREG from the count
before, and with VREG held at the operating point the mended regulator's amplifier has no loop and rails its
output, so the pass device jumped on at the release. The counts now also preset the pass gate ``gp`` from the
count before, and VREG reads 1.492 to 1.497 V in every count.

Dividers' clock at the operating point
--------------------------------------

Before the retiming flop was added, every deck held the dividers' clock ``clk_div`` at 0 V at the operating
point, without which ff had no operating point. With the new div8 that initial condition left the count of code
13 at ff without one, and a guess (``.nodeset``) instead left the count of code 12 at ff without one under
signoff's ngspice settings (the whole CI run stalled there). With neither, every count and start deck that was
tried at ff (codes 12, 13, 14, the settled count and the start deck) and the tt and ss decks find their operating
point by gmin stepping, so the decks now leave the dividers to their own operating point.

The next whole CI run stalled again at ff, in the idle count of code 12 below the band's 0.85 V (gmin and
source stepping failed, and the transient operating point had not finished after 14 minutes). The same deck
under the same settings finds its operating point by gmin stepping once ``retimed`` is held low, as the loop decks
already held it, while removing the band switches' guesses, restoring the clock guess or raising the counts of
gmin and source steps to 100 did not help. Every deck, counts included, now holds ``retimed`` low. This was
checked on that deck and on the start decks of every corner, not yet in a whole CI run.
