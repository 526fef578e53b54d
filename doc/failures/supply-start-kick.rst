Supply bench start stalled after the redraws
============================================

After bandgap, bias and outbuf were redrawn, the supply bench's start deck at tt failed in its first time point
with "time step too small" (1.5e-13 s, on the oscillator's hold source), although the redrawn netlists hold the
same devices and connections and netgen matches them with the old ones. Only the order of the devices changed,
which changes the matrix ngspice factors. The deck started the tank with 0.9 and 0.6 V by initial condition,
and its operating point already needed dynamic gmin stepping.

The same deck with a 0.1 V kick (0.8 and 0.7 V) or with no kick runs through, and a tighter reltol does not help.
The bench now starts the tank with 0.1 V (``benches/supply.py``). With it the supply bench ran at tt, ss and ff
outside CI and in the whole CI run on 19715ae (1.72, 1.69 and 2.77 ps). The spur bench keeps its 0.3 V kick and
ran at every corner after the redraws.

In the CI run on 966d2ce the supply bench passed signoff's 20-minute allowance at every corner while other
simulations shared the machine, and gave no figure. Its allowance is now 30 minutes; it takes 12 to 14 minutes
of CPU a corner.
