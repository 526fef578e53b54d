Loop bench stalls under ngspice's hspice mode
=============================================

The first signoff run of the loop bench failed at tt and ff although the same bench had run through outside
signoff. signoff's ngspice start-up file selects the hspice compatibility mode (ngbehavior=hsa). In that mode the
reference path deck stopped with "timestep too small" at a reference edge, and the start-up run at ff was still
on its 30 ns after 44 minutes. The detector's dynamic nodes float between edges (with fb held low in the
reference path deck, for a whole run), and a floating node stalled the time step. Every loop bench deck now sets
rshunt to 1e12 Ohm, 1 pS from each node to ground, and both decks run through in that mode.
